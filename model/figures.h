// Figures of the lane model
#pragma once

#include <string>
#include <vector>

#include "cdr.h"
#include "frontend.h"
#include "phase.h"

namespace bierate {

// The lane bench's pattern and window
constexpr std::uint32_t kPrbsSeed = 0x76;
constexpr int kSettleBits = 32;
constexpr int kCountBits = 127;
constexpr int kSentBits = 185;
constexpr double kLaneStart = 0.3e-9;
constexpr double kRandomJitterUi = 0.02;
constexpr double kTargetErrorRate = 1e-9;

struct Eye {
  double width_ui;
  double margin_mv;
  double height_mv;
  int edges;
  double window_start;
  double window_stop;
};

// Eye at the detector input for the lane's counted bits, and the recovered clock's margin
Eye lane_eye(const FrontEnd& front, const LoopSetup& setup);

// PRBS7 at the detector input, one pattern period of crossings against their boundaries
DataStream pattern_stream(const FrontEnd& front, double ui);

struct JitterTransfer {
  double bandwidth_hz;
  double peaking_db;
  double linear_bandwidth_hz;
  double linear_peaking_db;
  int runs;
  long edges;
};
JitterTransfer measure_jitter_transfer(const LoopSetup& setup, const DataStream& data);

// Transfer at one frequency from a time-domain run against a run without jitter
Complex simulated_transfer(const LoopSetup& setup, const DataStream& data, double frequency,
                           const std::vector<double>& reference, long* edges = nullptr);
std::vector<double> reference_edges(const LoopSetup& setup, const DataStream& data, long count);

struct Tolerance {
  double amplitude_ui;   // UIpp
  bool capped;           // passes at the search's top
  double offset_s;       // worst combination
  double duty;
  long edges;
};

// Estimated error rate of one run with sinusoidal jitter
double error_rate(const LoopSetup& setup, const DataStream& data, double frequency, double amplitude_ui,
                  long* edges = nullptr);
Tolerance tolerance_at(const LoopSetup& setup, const DataStream& data, double frequency);

// Worst of the four sign combinations of offset and duty error
Tolerance jitter_tolerance(const LoopSetup& setup, const DataStream& data, double frequency, double offset_s,
                           double duty_error);

}  // namespace bierate
