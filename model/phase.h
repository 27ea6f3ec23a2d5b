// Phase loop in time, one clock edge a bit
#pragma once

#include <vector>

#include "cdr.h"

namespace bierate {

// Data at the detector: a repeating pattern, each transition's crossing against its
// nominal boundary (ISI), and sinusoidal jitter
struct DataStream {
  double ui = 0.0;
  std::vector<int> bits;
  std::vector<double> crossing;  // s, at boundary k (between bits k-1 and k)
  double jitter_pp = 0.0;        // s, peak to peak
  double jitter_hz = 0.0;

  int bit(long index) const;
  bool transition(long index) const { return bit(index) != bit(index - 1); }
  double jitter(double time) const;
  double boundary(long index) const;
};

// Edge k samples bit k, rising edges on even bits
class PhaseLoop {
 public:
  PhaseLoop(const LoopSetup& setup, const DataStream& data);

  // Clock edge times for count bits, the first edge at first_edge
  std::vector<double> run(long count, double first_edge);

 private:
  LoopSetup setup_;
  const DataStream& data_;
};

// Crossings of a waveform on a uniform grid by linear interpolation
std::vector<double> zero_crossings(const std::vector<double>& values, double t0, double step);

double circular_mean(const std::vector<double>& times, double period);

}  // namespace bierate
