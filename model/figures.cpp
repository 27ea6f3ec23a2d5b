// Figures of the lane model

#include "figures.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace bierate {

namespace {

// Assign each crossing to the boundary of the bits, against a delay found from the first
struct Assigned {
  double delay;
  std::vector<double> boundary;  // crossing time less t_start + k ui, NaN where no transition
};

Assigned assign_crossings(const std::vector<double>& crossings, const std::vector<int>& bits, double ui,
                          double t_start, double delay) {
  if (crossings.empty()) throw std::runtime_error("the detector input never crosses 0 V");
  Assigned result;
  result.delay = delay;
  for (int pass = 0; pass < 2; ++pass) {
    std::vector<double> found(bits.size(), std::nan(""));
    double sum = 0.0;
    int used = 0;
    for (double t : crossings) {
      const long k = std::lround((t - t_start - result.delay) / ui);
      if (k < 0 || k >= static_cast<long>(bits.size())) continue;
      const double offset = t - t_start - static_cast<double>(k) * ui;
      auto& slot = found[static_cast<std::size_t>(k)];
      if (std::isnan(slot) || std::fabs(offset - result.delay) < std::fabs(slot - result.delay)) slot = offset;
    }
    for (std::size_t k = 1; k < bits.size(); ++k)
      if (!std::isnan(found[k])) {
        sum += found[k];
        ++used;
      }
    if (used == 0) throw std::runtime_error("no crossing lies near a bit boundary");
    result.delay = sum / used;
    result.boundary = found;
  }
  return result;
}

}  // namespace

Eye lane_eye(const FrontEnd& front, const LoopSetup& setup) {
  const double ui = 1.0 / setup.bit_rate;
  const auto bits = prbs7(kSentBits, kPrbsSeed);
  const auto edges = transmitter_edges(bits, ui, kLaneStart);

  // Trace the detector input
  const double step = ui / 128.0;
  const double stop = kLaneStart + (kSentBits + 12) * ui;
  const Trace detector = front.trace(edges, stop);
  std::vector<double> values(static_cast<std::size_t>(stop / step));
  for (std::size_t i = 0; i < values.size(); ++i) values[i] = detector.at(static_cast<double>(i) * step);
  const auto crossings = zero_crossings(values, 0.0, step);
  std::vector<double> after;
  for (double t : crossings)
    if (t > kLaneStart) after.push_back(t);
  if (after.empty()) throw std::runtime_error("no crossing of the detector input");

  // Fold the counted window on the transmitter's bit clock
  const double whole = std::floor(front.delay() / ui) * ui;
  const double t_ref = kLaneStart + whole;
  Eye eye{};
  eye.window_start = t_ref + kSettleBits * ui;
  eye.window_stop = t_ref + (kSettleBits + kCountBits) * ui;
  std::vector<double> phases;
  for (double t : after)
    if (t >= eye.window_start && t <= eye.window_stop) {
      double phase = std::fmod((t - t_ref) / ui, 1.0);
      if (phase < 0.0) phase += 1.0;
      phases.push_back(phase);
    }
  if (phases.size() < 20) throw std::runtime_error("fewer than 20 crossings in the counted window");
  std::sort(phases.begin(), phases.end());
  eye.width_ui = 0.0;
  for (std::size_t i = 0; i < phases.size(); ++i) {
    const double next = (i + 1 < phases.size()) ? phases[i + 1] : phases[0] + 1.0;
    eye.width_ui = std::max(eye.width_ui, next - phases[i]);
  }

  // Start the clock as the lane bench aligns it, from crossings between 2.0 and 6.5 ns
  std::vector<double> early;
  for (double t : after)
    if (t >= 2.0e-9 && t <= 6.5e-9) early.push_back(t);
  const double data_phase = circular_mean(early, ui);
  const double first_phase = data_phase + 0.5 * ui - (setup.duty - 0.5) * ui;

  // Run the phase loop on the lane's bits from the aligned clock
  const auto assigned = assign_crossings(after, bits, ui, kLaneStart, front.delay());
  DataStream data;
  data.ui = ui;
  data.bits = bits;
  data.crossing.assign(bits.size(), 0.0);
  for (std::size_t k = 0; k < bits.size(); ++k)
    data.crossing[k] = std::isnan(assigned.boundary[k]) ? assigned.delay : assigned.boundary[k];
  const double origin = kLaneStart;
  double first_edge = origin + assigned.delay + 0.5 * ui;
  first_edge += wrap(first_phase - std::fmod(first_edge, ui), ui);
  for (std::size_t k = 0; k < bits.size(); ++k) data.crossing[k] += origin;
  PhaseLoop loop(setup, data);
  const auto clock = loop.run(kSentBits + 10, first_edge);

  // Sample the detector input at the clock edges in the window
  eye.margin_mv = 1e9;
  eye.edges = 0;
  for (double t : clock)
    if (t >= eye.window_start && t <= eye.window_stop) {
      eye.margin_mv = std::min(eye.margin_mv, 1e3 * std::fabs(detector.at(t)));
      ++eye.edges;
    }
  if (eye.edges < 100) throw std::runtime_error("fewer than 100 clock edges in the counted window");

  // Height at the best phase of the folded eye
  eye.height_mv = -1e9;
  const double delay = front.delay();
  for (int step_index = 0; step_index < 64; ++step_index) {
    const double phase = step_index / 64.0;
    double lowest_one = 1e9, highest_zero = -1e9;
    for (int k = kSettleBits; k < kSettleBits + kCountBits; ++k) {
      const double value = detector.at(kLaneStart + delay + (k + phase) * ui);
      if (bits[static_cast<std::size_t>(k)]) lowest_one = std::min(lowest_one, value);
      else highest_zero = std::max(highest_zero, value);
    }
    eye.height_mv = std::max(eye.height_mv, 1e3 * (lowest_one - highest_zero));
  }
  return eye;
}

DataStream pattern_stream(const FrontEnd& front, double ui) {
  // Send the pattern four times and keep the crossings of the last period
  const int period = 127;
  const auto pattern = prbs7(period, kPrbsSeed);
  std::vector<int> bits;
  for (int repeat = 0; repeat < 4; ++repeat) bits.insert(bits.end(), pattern.begin(), pattern.end());
  const auto edges = transmitter_edges(bits, ui, 0.0);
  const double step = ui / 64.0;
  const auto values = front.waveform(edges, 0.0, step, static_cast<std::size_t>((bits.size() + 12) * 64));
  const auto assigned = assign_crossings(zero_crossings(values, 0.0, step), bits, ui, 0.0, front.delay());

  DataStream data;
  data.ui = ui;
  data.bits = pattern;
  data.crossing.assign(period, 0.0);
  double sum = 0.0;
  int used = 0;
  for (int k = 0; k < period; ++k) {
    const std::size_t index = static_cast<std::size_t>(3 * period + k);
    if (bits[index] == bits[index - 1]) continue;
    if (std::isnan(assigned.boundary[index]))
      throw std::runtime_error("a transition of the pattern never crosses 0 V at the detector, so the eye is shut");
    data.crossing[k] = assigned.boundary[index];
    sum += data.crossing[k];
    ++used;
  }

  // Take the mean delay out
  for (int k = 0; k < period; ++k)
    if (pattern[k] != pattern[(k + period - 1) % period]) data.crossing[k] -= sum / used;
  return data;
}

std::vector<double> reference_edges(const LoopSetup& setup, const DataStream& data, long count) {
  DataStream quiet = data;
  quiet.jitter_pp = 0.0;
  PhaseLoop loop(setup, quiet);
  return loop.run(count, 0.5 * data.ui + setup.offset);
}

Complex simulated_transfer(const LoopSetup& setup, const DataStream& data, double frequency,
                           const std::vector<double>& reference, long* edges) {
  const double ui = data.ui;
  const double settle = 3e-6;
  const double periods = std::max(4.0, std::ceil(2e-6 * frequency));
  const long first = static_cast<long>(settle / ui);
  const long count = first + static_cast<long>(periods / frequency / ui);
  if (count > static_cast<long>(reference.size())) throw std::runtime_error("reference run too short");

  // Drive small jitter and compare with the quiet run
  DataStream jittered = data;
  jittered.jitter_pp = 0.02 * ui;
  jittered.jitter_hz = frequency;
  PhaseLoop loop(setup, jittered);
  const auto clock = loop.run(count, reference[0]);
  std::vector<double> time, output, input;
  for (long k = first; k < count; ++k) {
    const double nominal = static_cast<double>(k) * ui;
    time.push_back(nominal);
    output.push_back(clock[static_cast<std::size_t>(k)] - reference[static_cast<std::size_t>(k)]);
    input.push_back(jittered.jitter(nominal));
  }
  if (edges) *edges += count;
  const Tone out = tone(time, output, frequency), in = tone(time, input, frequency);
  return std::polar(out.amplitude / in.amplitude, out.phase - in.phase);
}

JitterTransfer measure_jitter_transfer(const LoopSetup& setup, const DataStream& data) {
  double density = 0.0;
  for (std::size_t k = 0; k < data.bits.size(); ++k) density += data.transition(static_cast<long>(k));
  density /= static_cast<double>(data.bits.size());

  JitterTransfer result{};
  result.linear_bandwidth_hz = linear_bandwidth(setup, density);
  result.linear_peaking_db = linear_peaking_db(setup, density);
  const double lowest = 0.3e6;
  const long longest = static_cast<long>((3e-6 + std::max(4.0, std::ceil(2e-6 * lowest)) / lowest) / data.ui) + 16;
  const auto reference = reference_edges(setup, data, longest);

  // Sweep ten points a decade
  std::vector<double> frequency, gain;
  for (double f = lowest; f <= 300e6; f *= std::pow(10.0, 0.1)) {
    frequency.push_back(f);
    gain.push_back(std::abs(simulated_transfer(setup, data, f, reference, &result.edges)));
    ++result.runs;
  }

  // Peak, refined by a parabola in log frequency
  const auto top = static_cast<std::size_t>(std::max_element(gain.begin(), gain.end()) - gain.begin());
  result.peaking_db = 20.0 * std::log10(gain[top]);
  if (top > 0 && top + 1 < gain.size()) {
    const double a = 20 * std::log10(gain[top - 1]), b = 20 * std::log10(gain[top]), c = 20 * std::log10(gain[top + 1]);
    const double curvature = a - 2 * b + c;
    if (curvature < 0) result.peaking_db = b - (a - c) * (a - c) / (8 * curvature);
  }

  // Bisect the -3 dB point above the peak
  const double target = 1.0 / std::sqrt(2.0);
  std::size_t above = top;
  while (above < gain.size() && gain[above] >= target) ++above;
  if (above == gain.size() || above == 0) throw std::runtime_error("jitter transfer does not fall to -3 dB below 300 MHz");
  double low = frequency[above - 1], high = frequency[above];
  for (int i = 0; i < 7; ++i) {
    const double middle = std::sqrt(low * high);
    const double value = std::abs(simulated_transfer(setup, data, middle, reference, &result.edges));
    ++result.runs;
    if (value >= target) low = middle; else high = middle;
  }
  result.bandwidth_hz = std::sqrt(low * high);
  return result;
}

double error_rate(const LoopSetup& setup, const DataStream& data, double frequency, double amplitude_ui,
                  long* edges) {
  const double ui = data.ui;
  const double settle = 3e-6;
  const double measure = std::max(2e-6, 20.0 / frequency);
  const long first = static_cast<long>(settle / ui);
  const long count = first + static_cast<long>(measure / ui);
  DataStream jittered = data;
  jittered.jitter_pp = amplitude_ui * ui;
  jittered.jitter_hz = frequency;
  PhaseLoop loop(setup, jittered);
  const auto clock = loop.run(count + 1, 0.5 * ui + setup.offset);
  if (edges) *edges += count + 1;

  // Sum the tail probability of each sample against the crossings either side
  const double sigma = kRandomJitterUi * ui;
  double sum = 0.0;
  for (long k = first; k < count; ++k) {
    const double sample = clock[static_cast<std::size_t>(k)];
    if (jittered.transition(k)) sum += q_function((sample - jittered.boundary(k)) / sigma);
    if (jittered.transition(k + 1)) sum += q_function((jittered.boundary(k + 1) - sample) / sigma);
  }
  return sum / static_cast<double>(count - first);
}

Tolerance tolerance_at(const LoopSetup& setup, const DataStream& data, double frequency) {
  const double top = 2.0;
  Tolerance found{};
  found.offset_s = setup.offset;
  found.duty = setup.duty;

  // Bisect the largest passing amplitude
  if (error_rate(setup, data, frequency, 0.0, &found.edges) > kTargetErrorRate) {
    found.amplitude_ui = 0.0;
  } else if (error_rate(setup, data, frequency, top, &found.edges) <= kTargetErrorRate) {
    found.amplitude_ui = top;
    found.capped = true;
  } else {
    double low = 0.0, high = top;
    while (high - low > 1e-3) {
      const double middle = 0.5 * (low + high);
      if (error_rate(setup, data, frequency, middle, &found.edges) <= kTargetErrorRate) low = middle;
      else high = middle;
    }
    found.amplitude_ui = low;
  }
  return found;
}

Tolerance jitter_tolerance(const LoopSetup& setup, const DataStream& data, double frequency, double offset_s,
                           double duty_error) {
  Tolerance worst{};
  long edges = 0;
  bool first = true;
  for (int offset_sign : {-1, 1})
    for (int duty_sign : {-1, 1}) {
      LoopSetup skewed = setup;
      skewed.offset = offset_sign * offset_s;
      skewed.duty = 0.5 + duty_sign * duty_error;
      const Tolerance found = tolerance_at(skewed, data, frequency);
      edges += found.edges;
      if (first || found.amplitude_ui < worst.amplitude_ui) worst = found;
      first = false;
    }
  worst.edges = edges;
  return worst;
}

}  // namespace bierate
