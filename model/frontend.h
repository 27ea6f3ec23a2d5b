// Channel, pads and equaliser from their AC responses
#pragma once

#include <string>
#include <vector>

#include "params.h"
#include "signal.h"

namespace bierate {

// Bench transmitter, as the lane drives it
constexpr double kTransmitterLevel = 0.8;  // V, open-circuit differential, each bit +-
constexpr double kTransmitterRamp = 50e-12;  // s, linear edge (30 ps from 20 to 80%)

// Span kept ahead of an edge, where a band-limited response rings before it
constexpr double kPrecursor = 200e-12;

// A transmitter edge: a linear ramp of change volts that starts at start
struct Edge {
  double start;
  double change;
};

std::vector<Edge> transmitter_edges(const std::vector<int>& bits, double ui, double t_start);

// One emitter-degenerated differential stage in large signal
// The bridge current u (a fraction of the tail) is tanh((vin - ve) / vs), the emitter bridge
// follows tau_z dve/dt = x vs u - ve, and the output L u passes the load pole. In small signal
// this is gain (1 + s tau_z) / ((1 + s tau_p)(1 + s tau_l)) with x = tau_z / tau_p - 1.
struct Stage {
  double gain;
  double zero_hz;
  double pole_hz;
  double load_hz;
  double limit_v;

  static Stage from_parameters(const Parameters& parameters, const std::string& name, const std::string& limit_key);
  Complex response(double frequency) const;
  std::vector<double> run(const std::vector<double>& input, double step) const;
};

// A stage's state, stepped one sample at a time
class StageState {
 public:
  StageState(const Stage& stage, double step);
  double step(double input);

 private:
  Stage stage_;
  double x_, scale_, emitter_share_, load_share_;
  double emitter_ = 0.0, out_ = 0.0;
};

// Waveform on a uniform grid from t = 0
class Trace {
 public:
  Trace(double step, std::vector<double> values) : step_(step), values_(std::move(values)) {}
  double at(double t) const;
  double stop() const { return step_ * static_cast<double>(values_.size() - 1); }

 private:
  double step_;
  std::vector<double> values_;
};

class FrontEnd {
 public:
  // Linear response from the transmitter's open-circuit voltage to the detector input, then a limiter
  FrontEnd(const std::vector<double>& frequency, const std::vector<Complex>& response, double limit_v,
           double step = 1e-12);

  // Pads linear from their AC table, then the two equaliser stages in large signal
  static FrontEnd from_parameters(const Parameters& parameters, double step = 1e-12);

  // Response of the linear part to a unit ramp of kTransmitterRamp that starts at 0
  double ramp_response(double t) const;

  double linear(const std::vector<Edge>& edges, double t) const;
  double limit(double linear_v) const;

  // Detector input from t = 0 to stop, at the model's step
  Trace trace(const std::vector<Edge>& edges, double stop) const;

  // Detector input on a uniform grid from t0
  std::vector<double> waveform(const std::vector<Edge>& edges, double t0, double step, std::size_t count) const;

  double limit_v() const { return limit_v_; }
  const std::vector<Stage>& stages() const { return stages_; }

  // Time at which a small step's response first reaches half its settled value, less half a ramp
  double delay() const;

 private:
  double step_;
  double limit_v_;
  std::size_t lead_ = 0;
  std::vector<double> ramp_;
  std::vector<Stage> stages_;
};

// Complex table from key_re and key_im
std::vector<Complex> response_table(const Parameters& parameters, const std::string& key, std::size_t length);

}  // namespace bierate
