// Lane model unit tests

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "cdr.h"
#include "figures.h"
#include "frontend.h"
#include "loop.h"
#include "params.h"
#include "phase.h"
#include "receiver.h"
#include "signal.h"

using namespace bierate;

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string& what) {
  ++checks;
  if (!condition) {
    ++failures;
    std::printf("  FAIL %s\n", what.c_str());
  }
}

void near(double value, double expected, double tolerance, const std::string& what) {
  char text[256];
  std::snprintf(text, sizeof text, "%s: %.6g, expected %.6g within %.3g", what.c_str(), value, expected, tolerance);
  check(std::fabs(value - expected) <= tolerance, text);
}

template <typename Error>
void throws(const std::function<void()>& action, const std::string& what) {
  bool thrown = false;
  try {
    action();
  } catch (const Error&) {
    thrown = true;
  } catch (...) {
  }
  check(thrown, what + " must throw");
}

// Flat response up to 40 GHz of the given gain
FrontEnd flat(double gain, double limit_v = 100.0) {
  std::vector<double> frequency;
  std::vector<Complex> response;
  for (double f = 10e6; f <= 40e9; f += 10e6) {
    frequency.push_back(f);
    response.emplace_back(gain, 0.0);
  }
  return FrontEnd(frequency, response, limit_v);
}

// Ideal loop parts: linear ring, ideal detector
LoopSetup ideal_setup(double r, double c1, double c2, double pump, double kvco, double duty = 0.5) {
  LoopSetup setup;
  setup.rate = 2;
  setup.bit_rate = 5.4e9;
  setup.pump = pump;
  setup.offset = 0.0;
  setup.duty = duty;
  setup.filter = {r, c1, c2};
  setup.ring = RingCurve({0.5, 0.7}, {2.7e9 - 0.1 * kvco, 2.7e9 + 0.1 * kvco}, "test ring");
  return setup;
}

DataStream clock_pattern(double ui) {
  DataStream data;
  data.ui = ui;
  data.bits = {0, 1};
  data.crossing = {0.0, 0.0};
  return data;
}

std::string hand_text() {
  std::FILE* file = std::fopen(BIERATE_CASES "/model_params_hand.txt", "r");
  if (!file) return "";
  std::string text;
  char buffer[4096];
  std::size_t count;
  while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0) text.append(buffer, count);
  std::fclose(file);
  return text;
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
  std::string result;
  std::size_t start = 0;
  while (start < text.size()) {
    std::size_t end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    const std::string current = text.substr(start, end - start);
    if (current.rfind(key + " =", 0) == 0) {
      if (!line.empty()) result += line + "\n";
    } else {
      result += current + "\n";
    }
    start = end + 1;
  }
  return result;
}

void test_one_pole() {
  std::printf("one-pole front end against its ramp response\n");
  const double pole = 1e9, tau = 1.0 / (2 * M_PI * pole), ramp = kTransmitterRamp;
  std::vector<double> frequency;
  std::vector<Complex> response;
  for (double f = 5e6; f <= 100e9; f += 5e6) {
    frequency.push_back(f);
    response.push_back(1.0 / Complex(1.0, f / pole));
  }
  const FrontEnd front(frequency, response, 100.0);
  for (double t : {20e-12, 50e-12, 150e-12, 400e-12, 1e-9}) {
    const double expected = (t < ramp) ? (t - tau * (1 - std::exp(-t / tau))) / ramp
                                       : 1 - tau / ramp * (std::exp(-(t - ramp) / tau) - std::exp(-t / tau));
    near(front.ramp_response(t), expected, 0.01, "ramp response at " + std::to_string(t * 1e12) + " ps");
  }
  near(front.delay(), tau * std::log(2.0), 3e-12, "one-pole delay to half");

  // A flat channel of gain 0.5 settles at half the open-circuit level
  const FrontEnd half = flat(0.5);
  const auto edges = transmitter_edges({1, 1, 1, 0, 0, 0}, 185e-12, 0.0);
  const Trace flat_trace = half.trace(edges, 2e-9);
  near(flat_trace.at(400e-12), 0.4, 0.004, "flat channel, ones");
  near(flat_trace.at(950e-12), -0.4, 0.004, "flat channel, zeros");

  // Limiter
  const FrontEnd limited = flat(0.5, 0.1);
  near(limited.trace(edges, 1e-9).at(400e-12), 0.1 * std::tanh(4.0), 1e-3, "limited level");
}

void test_stage() {
  std::printf("degenerated stage: small-signal gain, response and limit\n");
  const Stage stage{1.3, 0.7e9, 2.0e9, 15e9, 0.245};
  const double step = 1e-12;
  std::vector<double> input(20000, 1e-4);
  near(stage.run(input, step).back() / 1e-4, 1.3, 0.005, "small-step DC gain");
  for (auto& value : input) value = 1.0;
  near(stage.run(input, step).back(), 0.245, 0.002, "large-step output at the limit");

  // Small sinusoid at 1.35 GHz against the transfer function
  const double frequency = 1.35e9;
  std::vector<double> time, wave;
  for (int n = 0; n < 40000; ++n) {
    time.push_back(n * step);
    wave.push_back(1e-4 * std::cos(2 * M_PI * frequency * n * step));
  }
  const auto out = stage.run(wave, step);
  const std::vector<double> late_time(time.begin() + 20000, time.end()), late(out.begin() + 20000, out.end());
  const Tone found = tone(late_time, late, frequency);
  const Complex expected = stage.response(frequency);
  near(found.amplitude / 1e-4, std::abs(expected), 0.02 * std::abs(expected), "gain at 1.35 GHz");
  near(found.phase, std::arg(expected), 0.03, "phase at 1.35 GHz");
  check(std::abs(stage.response(1.35e9)) > 1.3 * 1.5, "the stage peaks above its DC gain");
}

void test_tone() {
  std::printf("sinusoid's amplitude and phase\n");
  for (double phase : {0.7, -1.9}) {
    std::vector<double> time, value;
    for (int i = 0; i < 4000; ++i) {
      time.push_back(i * 1e-9);
      value.push_back(0.3 * std::cos(2 * M_PI * 5e6 * time.back() + phase));
    }
    const Tone found = tone(time, value, 5e6);
    near(found.amplitude, 0.3, 1e-3, "tone amplitude");
    near(found.phase, phase, 1e-3, "tone phase");
  }
}

void test_prbs() {
  std::printf("PRBS7 against x^7 + x^6 + 1\n");
  const auto bits = prbs7(400, 0x55);
  const std::string expected = "11111100000010000011000010100011";
  std::string first;
  for (int i = 0; i < 32; ++i) first += bits[i] ? '1' : '0';
  check(first == expected, "PRBS7 seed 0x55 starts " + expected + ", got " + first);
  bool recursion = true, period = true;
  for (int n = 7; n < 400; ++n) recursion &= bits[n] == (bits[n - 6] ^ bits[n - 7]);
  for (int n = 0; n + 127 < 400; ++n) period &= bits[n] == bits[n + 127];
  check(recursion, "each bit is the XOR of the bits 6 and 7 back");
  check(period, "period of 127 bits");
  int ones = 0;
  for (int n = 0; n < 127; ++n) ones += bits[n];
  check(ones == 64, "64 ones a period");
  throws<std::invalid_argument>([] { Prbs(7, 6, 0); }, "zero seed");
}

void test_filter() {
  std::printf("filter charge and relaxation\n");
  const Filter filter{2500.0, 32e-12, 1.6e-12};
  FilterState state(filter, 0.6);
  state.inject(1.6e-12 * 0.01);
  near(state.vctl(), 0.61, 1e-9, "charge lands on C2 first");
  state.drive(0.0, 1e-6);
  near(state.vctl(), 0.6 + 0.01 * 1.6 / 33.6, 1e-7, "charge shares with C1");
  FilterState ramp(filter, 0.0);
  ramp.drive(5e-6, 1e-6);
  near(ramp.vctl(), 5e-6 * 1e-6 / 33.6e-12 + 5e-6 * 2500 * std::pow(32.0 / 33.6, 2), 1e-6, "constant current: ramp and I R step");
  near(filter.impedance_magnitude(1e3), 1 / (2 * M_PI * 1e3 * 33.6e-12), 1e3, "impedance at 1 kHz");

  std::printf("pump charge through the output pole\n");
  // With C1 tiny the filter is C2 alone, so VCTL counts the charge that has left the pump
  const Filter bare{2500.0, 1e-20, 1.6e-12};
  const double lag = 3e-9, charge = 1.6e-12 * 0.01;
  FilterState slow(bare, 0.6, lag);
  slow.pump(charge);
  near(slow.vctl(), 0.6, 1e-12, "no charge on VCTL at once");
  slow.drive(0.0, lag);
  near(slow.vctl(), 0.6 + 0.01 * (1 - std::exp(-1.0)), 1e-8, "1 - 1/e of the charge after one lag");
  FilterState stepped(bare, 0.6, lag);
  stepped.pump(charge);
  for (int i = 0; i < 30; ++i) stepped.drive(0.0, lag / 30);
  near(stepped.vctl(), slow.vctl(), 1e-9, "thirty short steps agree with one long one");

  // The pending charge ends where an injected packet does, on the lane's filter too
  FilterState direct(filter, 0.6), lagged(filter, 0.6, lag);
  direct.inject(charge);
  lagged.pump(charge);
  direct.drive(2e-6, 1e-9);
  lagged.drive(2e-6, 1e-9);
  check(lagged.vctl() < direct.vctl(), "the lag holds VCTL back at first");
  direct.drive(0.0, 1e-6);
  lagged.drive(0.0, 1e-6);
  near(lagged.vctl(), direct.vctl(), 1e-9, "same VCTL once the pump has released its charge");
  near(lagged.pending(), 0.0, 1e-30, "nothing left pending");

  // The mean over a step matches the mean of many short steps, with a lag near the filter's own
  FilterState averaged(filter, 0.6, 3.8e-9);
  averaged.pump(charge);
  const double predicted = averaged.mean_vctl(0.6e-9);
  double sum = 0.0;
  for (int i = 0; i < 600; ++i) {
    FilterState probe = averaged;
    probe.drive(0.0, (i + 0.5) * 1e-12);
    sum += probe.vctl();
  }
  near(predicted, sum / 600, 1e-9, "mean VCTL over a step with charge pending");
  throws<std::invalid_argument>([&] { FilterState(filter, 0.6, -1e-9); }, "negative lag");
}

void test_detector() {
  std::printf("detector sign, offset and wrap\n");
  const Detector ideal;
  const double ui = 185e-12;
  check(ideal.charge(10e-12, ui, 5e-6, 0.0) > 0, "a late clock pumps VCTL up");
  check(ideal.charge(-10e-12, ui, 5e-6, 0.0) < 0, "an early clock pumps VCTL down");
  near(ideal.charge(10e-12, ui, 5e-6, 0.0), 2 * 5e-6 * 10e-12, 1e-22, "charge 2 I e");
  near(ideal.charge(7e-12, ui, 5e-6, 7e-12), 0.0, 1e-22, "no charge at the offset");
  near(ideal.charge(0.6 * ui, ui, 5e-6, 0.0), 2 * 5e-6 * (-0.4 * ui), 1e-22, "wraps past half a bit");

  const Detector weak({-10e-12, 0.0, 10e-12}, {-1.0, 0.0, 1.0}, 0.5);
  near(weak.charge(10e-12, ui, 5e-6, 0.0), 5e-6 * 10e-12, 1e-22, "half gain halves the charge");
  throws<ParameterError>([] { Detector({-1e-12, 0, 1e-12}, {-1, 0, 1}, 0.0); }, "zero detector gain");

  // A measured curve is used about its own zero
  const Detector curve({-50e-12, -10e-12, 3e-12, 10e-12, 50e-12}, {-2.6, -0.65, 0.0, 0.35, 2.35});
  near(curve.curve_zero(), 3e-12, 1e-14, "curve zero");
  near(curve.shape(0.0), 0.0, 1e-15, "shape at the zero");
  check(curve.shape(5e-12) > 0 && curve.shape(-5e-12) < 0, "shape rises through its zero");
  throws<ParameterError>([] { Detector({-1e-12, 0, 1e-12}, {1, 0, -1}); }, "falling detector curve");

  // A window from the next period at either end must not give a second lock point at a slower rate
  const double slow_ui = 1 / 2.7e9;
  for (int side : {-1, 1}) {
    std::vector<double> phase = {-88e-12, -60e-12, -20e-12, 0.0, 20e-12, 60e-12, 85e-12};
    std::vector<double> current = {0.32, -0.6, -0.2, 0.0, 0.2, 0.6, -0.3};
    if (side < 0) current.back() = 0.62;
    else current.front() = -0.61;
    const Detector wrapped(phase, current);
    bool one_zero = true;
    for (double error = -0.5 * slow_ui + 1e-12; error < 0.5 * slow_ui; error += 1e-12) {
      const double value = wrapped.charge(error, slow_ui, 1e-6, 0.0);
      if (std::fabs(error) > 5e-12 && (value > 0) != (error > 0)) one_zero = false;
    }
    check(one_zero, "one lock point at 2.7 Gb/s with a wrapped window at the " + std::string(side < 0 ? "left" : "right"));
  }
}

void test_loop_bandwidth() {
  std::printf("proportional loop against its closed-form bandwidth\n");
  // With C1 huge and C2 small the filter is R up to 64 GHz, so H = G / (s + G) with G = 4 I density Kvco R
  const double r = 2500, pump = 2e-6, kvco = 4e9, density = 1.0;
  const LoopSetup setup = ideal_setup(r, 1e-3, 1e-15, pump, kvco);
  const double closed = 4 * pump * density * kvco * r / (2 * M_PI);
  near(linear_bandwidth(setup, density), closed, 0.01 * closed, "linear model bandwidth");
  const DataStream data = clock_pattern(1 / 5.4e9);
  const JitterTransfer measured = measure_jitter_transfer(setup, data);
  near(measured.bandwidth_hz, closed, 0.04 * closed, "time-domain bandwidth");
  near(measured.peaking_db, 0.0, 0.1, "no peaking");

  // A factor of 2 in the pump moves the bandwidth by 2
  const LoopSetup doubled = ideal_setup(r, 1e-3, 1e-15, 2 * pump, kvco);
  near(measure_jitter_transfer(doubled, data).bandwidth_hz, 2 * closed, 0.08 * closed, "bandwidth with twice the pump");

  std::printf("pump pole in the proportional loop\n");
  // G = K / (s (1 + s lag)); a lag of 1 / K gives H = K / (lag s^2 + s + K) with a damping of 0.5,
  // so the -3 dB point lies at sqrt((1 + sqrt 5) / 2) K and the peak at 1 / sqrt(0.75)
  const double omega = 2 * M_PI * closed;
  LoopSetup far = setup;
  far.lag = 1e-3 / omega;
  near(linear_bandwidth(far, density), closed, 0.01 * closed, "a pole a thousand times out leaves the bandwidth");
  LoopSetup at = setup;
  at.lag = 1.0 / omega;
  const double expected = closed * std::sqrt(0.5 * (1 + std::sqrt(5.0)));
  near(linear_bandwidth(at, density), expected, 0.005 * expected, "a pole at the bandwidth, linear");
  near(linear_peaking_db(at, density), -10 * std::log10(0.75), 0.01, "its peaking, linear");
  const JitterTransfer lagged = measure_jitter_transfer(at, data);
  near(lagged.bandwidth_hz, expected, 0.04 * expected, "a pole at the bandwidth, time domain");
  near(lagged.peaking_db, -10 * std::log10(0.75), 0.15, "its peaking, time domain");

  std::printf("second-order loop against its linear transfer function\n");
  const LoopSetup lane = ideal_setup(2490, 32e-12, 1.6e-12, 2.5e-6, 5.4e9);
  const double linear = linear_bandwidth(lane, 1.0);
  const JitterTransfer simulated = measure_jitter_transfer(lane, data);
  near(simulated.bandwidth_hz, linear, 0.05 * linear, "time-domain bandwidth against the linear model");
  near(simulated.peaking_db, linear_peaking_db(lane, 1.0), 0.2, "peaking against the linear model");
  for (double f : {2e6, 20e6}) {
    const auto reference = reference_edges(lane, data, 200000);
    const Complex time_domain = simulated_transfer(lane, data, f, reference);
    const Complex expected = jitter_transfer(lane, 1.0, f);
    near(std::abs(time_domain), std::abs(expected), 0.04, "|H| at " + std::to_string(f * 1e-6) + " MHz");
    near(std::arg(time_domain), std::arg(expected), 0.08, "phase of H at " + std::to_string(f * 1e-6) + " MHz");
  }
}

void test_eye() {
  std::printf("eye and margin of a flat channel\n");
  const LoopSetup setup = ideal_setup(2490, 32e-12, 1.6e-12, 2.5e-6, 5.4e9);
  const Eye eye = lane_eye(flat(0.5), setup);
  check(eye.width_ui > 0.98, "flat channel eye width " + std::to_string(eye.width_ui) + " UI above 0.98");
  near(eye.margin_mv, 400.0, 4.0, "flat channel margin at 0.5 of the 800 mV level");
  near(eye.height_mv, 800.0, 8.0, "flat channel height");
  check(eye.edges >= 126 && eye.edges <= 128, "one clock edge a counted bit");

  // A slow one-pole channel narrows the eye
  std::vector<double> frequency;
  std::vector<Complex> response;
  for (double f = 5e6; f <= 40e9; f += 5e6) {
    frequency.push_back(f);
    response.push_back(0.5 / Complex(1.0, f / 1.5e9));
  }
  const Eye slow = lane_eye(FrontEnd(frequency, response, 100.0), setup);
  check(slow.width_ui < eye.width_ui - 0.05, "one-pole channel narrows the eye");
  check(slow.margin_mv < 390.0, "one-pole channel lowers the margin");
}

void test_tolerance() {
  std::printf("jitter tolerance picks the worst sign in either order\n");
  const LoopSetup setup = ideal_setup(2490, 32e-12, 1.6e-12, 2.5e-6, 5.4e9);
  const double ui = 1 / 5.4e9;

  // Shift the odd crossings late so that one duty sign is worse, then mirror the shift
  for (int sign : {1, -1}) {
    DataStream data;
    data.ui = ui;
    data.bits = {0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0};
    data.crossing.assign(data.bits.size(), 0.0);
    for (std::size_t k = 0; k < data.bits.size(); ++k) data.crossing[k] = (k % 2) ? sign * 0.04 * ui : 0.0;
    double lowest = 1e9;
    for (double duty : {0.47, 0.53}) {
      LoopSetup one = setup;
      one.duty = duty;
      lowest = std::min(lowest, tolerance_at(one, data, 100e6).amplitude_ui);
    }
    const Tolerance worst = jitter_tolerance(setup, data, 100e6, 0.0, 0.03);
    near(worst.amplitude_ui, lowest, 1e-9, "worst of the combinations, shift sign " + std::to_string(sign));
    check(worst.amplitude_ui > 0.1 && worst.amplitude_ui < 1.0, "tolerance lies between 0.1 and 1 UIpp");
  }

  // More random-jitter budget used by the offset gives less tolerance
  const DataStream data = clock_pattern(ui);
  LoopSetup centred = setup, offset = setup;
  offset.offset = 20e-12;
  check(tolerance_at(offset, data, 100e6).amplitude_ui < tolerance_at(centred, data, 100e6).amplitude_ui - 0.1,
        "20 ps of offset costs tolerance");
  near(error_rate(centred, data, 100e6, 0.0), 2 * 0.5 * q_function(0.5 / 0.02), 1e-30, "error rate of a centred clock");
}

// Bands 0 and 1 left out, as the lane's own model run writes them
void test_missing_bands(const std::string& text) {
  std::printf("parameter files without bands 0 and 1\n");
  std::string top = text;
  for (const char* key : {"ring_r162_vctl_v", "ring_r162_hz", "ring_r270_vctl_v", "ring_r270_hz", "pd_r162_phase_ps",
                          "pd_r162_current_ua", "pd_r270_phase_ps", "pd_r270_current_ua"})
    top = replace_line(top, key, "");
  const Lane full(Parameters::parse(text, "full"));
  const Lane cut(Parameters::parse(top, "top band"));
  check(cut.has_ring(2) && cut.has_detector(2), "band 2 read");
  check(!cut.has_ring(0) && !cut.has_ring(1) && !cut.has_detector(0) && !cut.has_detector(1), "bands 0 and 1 absent");
  check(full.has_ring(0) && full.has_detector(1), "a full file holds every band");

  // Band 2 sets up as from the full file
  const LoopSetup a = full.setup(2), b = cut.setup(2);
  check(a.pump == b.pump && a.offset == b.offset && a.duty == b.duty && a.lag == b.lag, "band 2's pump and detector");
  for (double vctl : {0.3, 0.5, 0.6, 0.9})
    check(a.ring.frequency(vctl) == b.ring.frequency(vctl), "band 2's ring at " + std::to_string(vctl) + " V");
  for (double error : {-20e-12, 0.0, 15e-12})
    check(a.detector.shape(error) == b.detector.shape(error), "band 2's detector at " + std::to_string(error) + " s");

  // A missing band fails wherever it is needed
  for (int band : {0, 1}) {
    const std::string name = "band " + std::to_string(band);
    throws<ParameterError>([&] { cut.setup(band); }, "setting up missing " + name);
    throws<ParameterError>([&] { cut.setup(band, 0); }, "setting up missing " + name + " at code 0");
    throws<ParameterError>([&] { cut.ring(band); }, "ring curve of missing " + name);
    throws<ParameterError>([&] { cut.detector(band); }, "detector of missing " + name);
  }

  // A band with a ring curve but no detector curve is not measured either
  const Lane ring_only(Parameters::parse(replace_line(replace_line(text, "pd_r162_phase_ps", ""), "pd_r162_current_ua", ""),
                                         "ring only"));
  check(ring_only.has_ring(0) && !ring_only.has_detector(0), "band 0 holds its ring curve only");
  throws<ParameterError>([&] { ring_only.setup(0); }, "setting up band 0 without its detector");
  bool named = false;
  try {
    cut.setup(1);
  } catch (const ParameterError& error) {
    named = std::string(error.what()).find("ring_r270_vctl_v") != std::string::npos;
  }
  check(named, "the error names the missing band's curve");
}

void test_parameters() {
  std::printf("parameter files that must fail\n");
  const std::string text = hand_text();
  check(!text.empty(), "hand-written parameter file found");
  const Parameters good = Parameters::parse(text, "hand");
  const Lane lane(good);
  check(lane.code(2) == 1 && lane.code(0) == 2, "pump codes by rate");
  const FrontEnd front = FrontEnd::from_parameters(good);
  check(front.limit_v() > 0.2, "limit read");

  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "filter_r_ohm", ""), "missing")); },
                         "missing filter_r_ohm");
  throws<ParameterError>([&] {
    FrontEnd::from_parameters(Parameters::parse(replace_line(text, "ctle1_re", "ctle1_re = 1 2 3"), "short"));
  }, "short ctle1_re");
  throws<ParameterError>([&] { Parameters::parse(replace_line(text, "duty_pct", "duty_pct = nan"), "nan"); },
                         "NaN duty_pct");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "icp_code", "icp_code = 9"), "code")); },
                         "icp_code past the table");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "pd_lag_ns", ""), "lag")); },
                         "missing pd_lag_ns");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "pd_lag_ns", "pd_lag_ns = 3 0 3"), "lag")); },
                         "zero pd_lag_ns");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "pd_lag_ns", "pd_lag_ns = 3 3 -3"), "lag")); },
                         "negative pd_lag_ns");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "pd_gain", "pd_gain = 0.9"), "gain")); },
                         "one pd_gain for three rates");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "pd_r270_phase_ps", ""), "curve")); },
                         "detector phases without currents");
  throws<ParameterError>([&] { Lane(Parameters::parse(replace_line(text, "ring_r162_hz", ""), "curve")); },
                         "ring VCTL without frequencies");
  test_missing_bands(text);

  // Each rate takes its own band's detector figures
  const std::string mixed = replace_line(replace_line(replace_line(text, "pd_gain", "pd_gain = 0.5 0.7 0.9"),
                                                      "pd_offset_ps", "pd_offset_ps = -2 1 3"),
                                         "pd_lag_ns", "pd_lag_ns = 2 4 6");
  const Lane banded(Parameters::parse(mixed, "banded"));
  for (int rate = 0; rate < kRateCount; ++rate) {
    const LoopSetup one = banded.setup(rate);
    near(one.detector.gain(), 0.5 + 0.2 * rate, 1e-12, "gain of band " + std::to_string(rate));
    near(one.offset, (rate == 0 ? -2 : rate == 1 ? 1 : 3) * 1e-12, 1e-18, "offset of band " + std::to_string(rate));
    near(one.lag, (2 + 2 * rate) * 1e-9, 1e-18, "lag of band " + std::to_string(rate));
  }
  throws<ParameterError>([&] {
    Lane(Parameters::parse(replace_line(text, "ring_r540_hz", "ring_r540_hz = 3e9 2e9 2.5e9 2.6e9 2.7e9 2.8e9"), "ring"));
  }, "ring frequency that falls");
  throws<ParameterError>([&] {
    Lane(Parameters::parse(replace_line(text, "ring_r162_hz", "ring_r162_hz = 0.57e9 0.69e9"), "ring"));
  }, "ring table of unequal length");
  throws<ParameterError>([&] { Lane(good).setup(2).ring.vctl_for(5e9); }, "target outside the band");
}

void test_receiver() {
  std::printf("receiver steps: equalised impulse and recovered clock\n");
  std::string text = hand_text();
  // Each stage a pole at 8 GHz, on the hand file's frequencies
  const std::string real = "0.999998 0.999997 0.999993 0.999986 0.999972 0.999942 0.999882 0.999757 0.9995 0.998971 0.997886 0.995661 0.991116 0.981896 0.96346 0.927634 0.861723 0.751841 0.595616 0.41727 0.258226 0.144744 0.0760228 0.0384615";
  const std::string imaginary = "-0.00125 -0.00179275 -0.00257116 -0.00368755 -0.00528863 -0.00758475 -0.0108774 -0.0155985 -0.0223657 -0.0320601 -0.0459308 -0.0657273 -0.0938361 -0.133328 -0.18763 -0.259093 -0.34519 -0.431945 -0.490772 -0.493108 -0.437659 -0.351843 -0.265035 -0.192308";
  text = replace_line(text, "ctle1_re", "ctle1_re = " + real);
  text = replace_line(text, "ctle1_im", "ctle1_im = " + imaginary);
  text = replace_line(text, "ctle2_re", "ctle2_re = " + real);
  text = replace_line(text, "ctle2_im", "ctle2_im = " + imaginary);
  const Parameters parameters = Parameters::parse(text, "two-pole equaliser");
  const double interval = 5e-12, ui = 1 / 5.4e9;
  std::vector<double> impulse(400, 0.0);
  impulse[10] = 1.0;
  Receiver receiver(parameters, impulse, interval, ui);
  const auto& equalised = receiver.equalised_impulse();
  double sum = 0.0;
  for (double value : equalised) sum += value;
  near(sum, 1.0, 0.03, "a low-pass equaliser keeps the impulse's area");
  const auto peak = std::max_element(equalised.begin(), equalised.end()) - equalised.begin();
  check(peak >= 10 && peak <= 16, "the equalised impulse peaks within 30 ps of the input's");

  // A 2.7 GHz clock pattern, sampled between its crossings
  const long size = static_cast<long>(200e-9 / interval);
  std::vector<double> wave(static_cast<std::size_t>(size));
  for (long n = 0; n < size; ++n) wave[static_cast<std::size_t>(n)] = 0.05 * std::sin(M_PI * n * interval / ui + 0.3);
  std::vector<double> clock;
  receiver.get_wave(wave.data(), size, clock);
  check(clock.size() > 1000, "clock edges recovered");
  // Each sampling instant, half a UI after its clock time, must sit midway between the output's crossings
  const auto crossings = zero_crossings(wave, 0.0, interval);
  double worst = 0.0;
  for (std::size_t k = clock.size() / 2; k < clock.size(); ++k) {
    const double sample = clock[k] + 0.5 * ui;
    const auto after = std::lower_bound(crossings.begin(), crossings.end(), sample);
    if (after == crossings.begin() || after == crossings.end()) continue;
    worst = std::max(worst, std::fabs((sample - *(after - 1)) / ui - 0.5));
  }
  check(worst < 0.1, "recovered clock samples within 0.1 UI of the eye centre, worst " + std::to_string(worst));
  near(std::fabs(wave[static_cast<std::size_t>(size - 1)]), 0.0, 0.26, "limited output");
}

// Serial bits of a word in the lane's bit order
std::vector<int> serial(std::uint32_t word) {
  const int order[20] = {14, 19, 4, 9, 13, 18, 3, 8, 12, 17, 2, 7, 11, 16, 1, 6, 10, 15, 0, 5};
  std::vector<int> bits;
  for (int position : order) bits.push_back((word >> position) & 1u);
  return bits;
}

void test_lane_loop() {
  std::printf("frequency acquisition, hand-over and words\n");
  const Parameters parameters = Parameters::parse(hand_text(), "hand");
  for (int rate : {2, 0}) {
    LaneLoop loop(parameters, 300.0, 3);
    Controls controls;
    controls.rate = rate;
    controls.band = 1 << rate;
    controls.icp = 2;
    controls.filter_rst = true;
    loop.set_controls(controls);
    loop.advance(1e-6);
    check(loop.vctl() < 0.01, "reset holds VCTL near VSS");

    // Acquire with the frequency loop
    controls.filter_rst = false;
    controls.pfd_en = true;
    loop.set_controls(controls);
    loop.advance(20e-6);
    const double target = kBitRate[rate] / 2;
    near(loop.ring_hz() / target - 1, 0.0, 1e-3, "ring within 1000 ppm after 20 us at rate " + std::to_string(rate));

    // Count DIVCLK against the reference
    int divider_edges = 0, reference_edges = 0;
    bool divider = loop.divclk(), reference = loop.refclk();
    while (reference_edges < 200) {
      loop.advance(0.1e-9);
      if (loop.divclk() && !divider) ++divider_edges;
      if (loop.refclk() && !reference) ++reference_edges;
      divider = loop.divclk();
      reference = loop.refclk();
    }
    check(std::abs(divider_edges - reference_edges) <= 1,
          "DIVCLK counts " + std::to_string(divider_edges) + " against 200 reference edges");

    // Hand over to the phase loop
    controls.pfd_en = false;
    controls.pd_en = true;
    loop.set_controls(controls);
    loop.advance(10e-6);
    check(loop.data_locked(), "phase loop tracks the data at rate " + std::to_string(rate));
    check(std::fabs(loop.phase_error_ui()) < 0.1, "phase error under 0.1 UI");
    near(loop.ring_hz() / target - 1, 300e-6, 100e-6, "ring follows the data's 300 ppm");

    // Collect words on wclk's falling edge and count PRBS7 recursion breaks
    bool word_clock = loop.wclk();
    const auto breaks = [&](int count) {
      std::vector<int> stream;
      for (int words = 0; words < count;) {
        loop.advance(0.1e-9);
        if (!loop.wclk() && word_clock) {
          const auto bits = serial(loop.des());
          stream.insert(stream.end(), bits.begin(), bits.end());
          ++words;
        }
        word_clock = loop.wclk();
      }
      int broken = 0;
      for (std::size_t n = 7; n < stream.size(); ++n) broken += stream[n] != (stream[n - 6] ^ stream[n - 7]);
      return broken;
    };

    // Words carry PRBS7 in the lane's bit order
    int broken = breaks(40);
    check(broken == 0, "received words follow PRBS7 (" + std::to_string(broken) + " breaks)");

    // An injected error breaks the recursion three times
    loop.inject_errors(1);
    broken = breaks(10);
    check(broken == 3, "one injected error breaks the recursion 3 times, found " + std::to_string(broken));
  }

  // A ring whose band misses the target never locks
  LaneLoop slow(parameters, 0.0, 1);
  Controls controls;
  controls.filter_rst = false;
  controls.pfd_en = true;
  slow.set_controls(controls);
  slow.set_ring_offset(0.5);
  slow.advance(20e-6);
  check(slow.ring_hz() < 0.9 * 2.7e9, "a ring at half speed stays short of its target");
}

}  // namespace

int main(int argc, char** argv) {
  std::setvbuf(stdout, nullptr, _IONBF, 0);
  const std::vector<std::pair<std::string, void (*)()>> tests = {
      {"one_pole", test_one_pole}, {"stage", test_stage},     {"tone", test_tone},           {"prbs", test_prbs},
      {"filter", test_filter},     {"detector", test_detector},   {"loop_bandwidth", test_loop_bandwidth},
      {"eye", test_eye},           {"tolerance", test_tolerance}, {"parameters", test_parameters},
      {"lane_loop", test_lane_loop}, {"receiver", test_receiver},
  };
  for (const auto& [name, test] : tests)
    if (argc < 2 || name == argv[1]) test();
  std::printf("%d of %d checks failed\n", failures, checks);
  return failures ? 1 : 0;
}
