// Receiver steps for an IBIS-AMI wrapper
#pragma once

#include <vector>

#include "cdr.h"
#include "frontend.h"
#include "params.h"

namespace bierate {

// Equaliser, limiter and clock recovery on a sampled waveform at the pads
class Receiver {
 public:
  // Init: the channel's impulse response to the pads (V/V per sample), the sample interval and the bit time
  Receiver(const Parameters& parameters, std::vector<double> impulse, double sample_interval, double bit_time);

  // Init's output: the impulse response through the equaliser, without the limiter
  const std::vector<double>& equalised_impulse() const { return equalised_; }

  // GetWave: pass a block through both stages in large signal, in place, appending the recovered clock's
  // edge times (each half a bit before its sampling instant)
  void get_wave(double* wave, long size, std::vector<double>& clock_times);

 private:
  double interval_;
  double bit_time_;
  std::vector<double> equaliser_;  // FIR of both equaliser stages in small signal, one tap a sample
  std::vector<double> equalised_;
  std::vector<StageState> stages_;
  long sample_ = 0;

  // clock recovery
  LoopSetup setup_;
  FilterState filter_;
  double next_edge_ = 0.0;
  bool rising_ = true;
  double last_value_ = 0.0;
  std::vector<double> crossings_;
};

}  // namespace bierate
