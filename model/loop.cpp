// Lane loops in time, for the logic bench

#include "loop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

#include "cdr.h"
#include "signal.h"

namespace bierate {

namespace {

constexpr double kReferenceHz = 135e6;
constexpr double kLongestStep = 100e-12;
constexpr double kVctlTop = 1.2;

// Reset delay of the phase-frequency detector, the shortest UP and DN pulse of the pfd bench
constexpr double kPfdReset = 0.6e-9;

// On-resistance of the filter's reset switch, from its 1.44 us reset at tt with R and C1
constexpr double kResetOhm = 7.5e3;

// CK cycles of each DIVCLK period by rate code
constexpr std::array<int, kRateCount> kDivide = {6, 10, 20};

// DES bit of each serial sample of a word, oldest first: in each shift stage (Q4 oldest)
// the order even B, odd B, even A, odd A of the lane bench
constexpr std::array<int, 20> kWordOrder = {14, 19, 4, 9, 13, 18, 3, 8, 12, 17, 2, 7, 11, 16, 1, 6, 10, 15, 0, 5};

}  // namespace

struct LaneLoop::State {
  State(const Parameters& parameters, double ppm, unsigned seed)
      : lane(parameters), filter(lane.filter(), 0.0, lane.lag(2)), data_ppm(ppm), generator(7, 6, 0x7F) {
    std::mt19937 random(seed);
    std::uniform_real_distribution<double> uniform(0.0, 1.0);
    ring_phase = uniform(random);
    edge_rising = ring_phase >= lane.duty();
    edge_phase = edge_rising ? 1.0 : lane.duty();
    std::uint32_t start = 0;
    while (start == 0) start = random() & 0x7Fu;
    generator = Prbs(7, 6, start);
    next_boundary = uniform(random) / kBitRate[controls.rate];
    pump_ua = parameters.table("icp_ua", 1);
  }

  Lane lane;
  std::vector<double> pump_ua;
  Controls controls;
  FilterState filter;
  double time = 0.0;

  // ring and dividers
  double ring_phase = 0.0;
  double edge_phase = 0.0;
  bool edge_rising = true;
  long ck_rises = 0;
  int divider_start = 0;
  double ring_ratio = 1.0;
  bool divclk = false, wclk = false, rclk = false;

  // phase-frequency detector
  bool up = false, down = false;
  double reset_at = -1.0;
  long reference_count = 0;

  // data and detector
  double data_ppm;
  Prbs generator;
  int pattern = 7;
  double next_boundary;
  int current_bit = 0;
  std::vector<double> transitions;
  double last_error = 0.0;
  long good_transitions = 0;

  // words
  std::array<int, 20> samples{};
  int sample_count = 0;
  std::uint32_t word = 0;
  int inject = 0;

  double bit_time() const { return 1.0 / (kBitRate[controls.rate] * (1.0 + 1e-6 * data_ppm)); }

  // Band of the one-hot BAND, -1 with none selected
  int band_index() const {
    const int band = controls.band & 7;
    if (band == 0) return -1;
    return (band & 4) ? 2 : (band & 2) ? 1 : 0;
  }

  double ring_frequency(double vctl) const {
    const int index = band_index();
    if (index < 0) return 0.0;
    return ring_ratio * lane.ring(index).frequency(vctl);
  }

  void advance_to(double stop);
  void ring_edge(bool rising);
  void boundary();
};

void LaneLoop::State::advance_to(double stop) {
  while (time < stop) {
    // Find the nearest event
    const double vctl = filter.vctl();
    const double frequency = ring_frequency(vctl);
    double step = std::min(stop - time, kLongestStep);
    const double reference_next = static_cast<double>(reference_count + 1) / kReferenceHz;
    step = std::min(step, reference_next - time);
    if (reset_at >= 0.0) step = std::min(step, reset_at - time);
    step = std::min(step, next_boundary - time);
    if (frequency > 0.0) step = std::min(step, (edge_phase - ring_phase) / frequency);
    step = std::max(step, 0.0);

    // Integrate filter and ring
    double current = 0.0;
    if (controls.pfd_en) current += lane.frequency_pump() * ((up ? 1.0 : 0.0) - (down ? 1.0 : 0.0));
    if (controls.filter_rst) current -= vctl / kResetOhm;
    filter.drive(current, step);
    const double after = filter.vctl();
    if (after < 0.0) filter.hold(0.0);
    if (after > kVctlTop) filter.hold(kVctlTop);
    ring_phase += 0.5 * (frequency + ring_frequency(filter.vctl())) * step;
    time += step;

    // Take the events that are due
    if (ring_phase >= edge_phase - 1e-9 && frequency > 0.0) {
      // Snap to the edge and set up the next one, the other half of the CK period
      ring_phase = std::max(ring_phase, edge_phase);
      const bool rising = edge_rising;
      edge_phase = rising ? edge_phase + lane.duty() : std::floor(edge_phase) + 1.0;
      edge_rising = !rising;
      ring_edge(rising);
    }
    if (time >= reference_next - 1e-18) {
      ++reference_count;
      if (controls.pfd_en) up = true;
    }
    if (reset_at >= 0.0 && time >= reset_at - 1e-18) {
      up = down = false;
      reset_at = -1.0;
    }
    if (up && down && reset_at < 0.0) reset_at = time + kPfdReset;
    if (time >= next_boundary - 1e-18) boundary();
  }
}

void LaneLoop::State::boundary() {
  const int bit = generator.next();
  if (bit != current_bit) transitions.push_back(next_boundary);
  current_bit = bit;
  next_boundary += bit_time();
}

void LaneLoop::State::ring_edge(bool rising) {
  // Sample the data, flipping one bit of a word when asked
  samples[static_cast<std::size_t>(sample_count % 20)] = current_bit;
  ++sample_count;

  // Pump the charge of each transition since the last edge
  const double bit = bit_time();
  const int band = std::max(band_index(), 0);
  const Detector& detector = lane.detector(band);
  const double offset = lane.offset(band);
  for (double transition : transitions) {
    const double error = time - transition - 0.5 * bit;
    const double pump = pump_ua[static_cast<std::size_t>(std::clamp(controls.icp, 0, static_cast<int>(pump_ua.size()) - 1))];
    if (controls.pd_en) filter.pump(detector.charge(error, bit, pump * 1e-6, offset));
    last_error = wrap(error - offset, bit) / bit;
    good_transitions = (std::fabs(last_error) < 0.25) ? good_transitions + 1 : 0;
  }
  transitions.clear();
  if (!rising) return;

  // Step the dividers on CK's rising edge
  ++ck_rises;
  const long count = ck_rises + divider_start;
  const bool was_wclk = wclk, was_divclk = divclk;
  wclk = (count % 10) < 5;
  rclk = (count % 20) < 10;
  const int divide = kDivide[static_cast<std::size_t>(controls.rate)];
  divclk = (count % divide) < divide / 2;
  if (divclk && !was_divclk && controls.pfd_en) down = true;

  // Load a word on WCLK's rising edge, from the last 20 samples
  if (wclk && !was_wclk && sample_count >= 20) {
    std::uint32_t value = 0;
    for (int j = 0; j < 20; ++j) {
      const int sample = samples[static_cast<std::size_t>((sample_count - 20 + j) % 20)];
      if (sample) value |= 1u << kWordOrder[static_cast<std::size_t>(j)];
    }
    if (inject > 0) {
      value ^= 1u;
      --inject;
    }
    word = value;
  }
}

LaneLoop::LaneLoop(const Parameters& parameters, double data_ppm, unsigned seed)
    : state_(std::make_unique<State>(parameters, data_ppm, seed)) {}

LaneLoop::~LaneLoop() = default;
LaneLoop::LaneLoop(LaneLoop&&) noexcept = default;
LaneLoop& LaneLoop::operator=(LaneLoop&&) noexcept = default;

void LaneLoop::set_controls(const Controls& controls) {
  if (controls.rate < 0 || controls.rate >= kRateCount) throw std::invalid_argument("rate code must be 0, 1 or 2");
  if (controls.rate != state_->controls.rate)
    state_->next_boundary = state_->time + 1.0 / kBitRate[static_cast<std::size_t>(controls.rate)];
  if (!controls.pfd_en) {
    state_->up = state_->down = false;
    state_->reset_at = -1.0;
  }
  if (!controls.pd_en) state_->good_transitions = 0;
  state_->controls = controls;
  const int band = state_->band_index();
  if (band >= 0) state_->filter.set_lag(state_->lane.lag(band));
}

void LaneLoop::advance(double seconds) {
  if (!(seconds >= 0.0)) throw std::invalid_argument("advance needs a non-negative time");
  state_->advance_to(state_->time + seconds);
}

bool LaneLoop::refclk() const { return std::fmod(state_->time * kReferenceHz, 1.0) < 0.5; }
bool LaneLoop::divclk() const { return state_->divclk; }
bool LaneLoop::wclk() const { return state_->wclk; }
bool LaneLoop::rclk() const { return state_->rclk; }
std::uint32_t LaneLoop::des() const { return state_->word; }

void LaneLoop::set_pattern(int order) {
  if (order == 7) state_->generator = Prbs(7, 6, 0x7F);
  else if (order == 31) state_->generator = Prbs(31, 28, 0x7FFFFFFF);
  else throw std::invalid_argument("pattern must be PRBS7 or PRBS31");
  state_->pattern = order;
}

void LaneLoop::inject_errors(int count) { state_->inject += std::max(count, 0); }

void LaneLoop::set_divider_start(int state) {
  if (state < 0 || state > 19) throw std::invalid_argument("divider start state must be 0 to 19");
  state_->divider_start = state;
}

void LaneLoop::set_ring_offset(double ratio) {
  if (!(ratio > 0.0)) throw std::invalid_argument("ring offset must be positive");
  state_->ring_ratio = ratio;
}

void LaneLoop::set_data_ppm(double ppm) { state_->data_ppm = ppm; }

double LaneLoop::time() const { return state_->time; }
double LaneLoop::vctl() const { return state_->filter.vctl(); }
double LaneLoop::ring_hz() const { return state_->ring_frequency(state_->filter.vctl()); }
double LaneLoop::phase_error_ui() const { return state_->last_error; }
bool LaneLoop::data_locked() const { return state_->controls.pd_en && state_->good_transitions >= 256; }

}  // namespace bierate
