// Clock recovery: detector, pump, filter and ring

#include "cdr.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace bierate {

Complex Filter::impedance(double frequency) const {
  const Complex s(0.0, 2.0 * M_PI * frequency);
  const Complex series = r + 1.0 / (s * c1);
  return 1.0 / (s * c2 + 1.0 / series);
}

double Filter::impedance_magnitude(double frequency) const { return std::abs(impedance(frequency)); }

namespace {

// (e^x - 1) / x, which is 1 at x = 0
double expm1_over(double x) { return std::fabs(x) < 1e-8 ? 1.0 + 0.5 * x : std::expm1(x) / x; }

// Response of the voltage across R to a unit charge released through the lag, at t:
// the solution of da/dt = -a / tau + exp(-t / lag) / lag with a(0) = 0, times C2.
// It is written two ways, so neither a lag near tau nor a long step loses precision.
double released_across(double t, double tau, double lag) {
  const double k = 1.0 / tau - 1.0 / lag;
  if (std::fabs(k * t) < 1.0) return t * std::exp(-t / tau) * expm1_over(k * t) / lag;
  return (std::exp(-t / lag) - std::exp(-t / tau)) / (k * lag);
}

}  // namespace

FilterState::FilterState(const Filter& filter, double vctl, double lag)
    : filter_(filter), charge_((filter.c1 + filter.c2) * vctl), across_r_(0.0), lag_(0.0) {
  set_lag(lag);
}

double FilterState::vctl() const { return (charge_ + filter_.c1 * across_r_) / (filter_.c1 + filter_.c2); }

void FilterState::inject(double charge) {
  charge_ += charge;
  across_r_ += charge / filter_.c2;
}

void FilterState::pump(double charge) {
  if (lag_ > 0.0) pending_ += charge;
  else inject(charge);
}

void FilterState::set_lag(double seconds) {
  if (!(seconds >= 0.0) || !std::isfinite(seconds)) throw std::invalid_argument("the pump's lag must be 0 or positive");
  // Release what is still pending before the pole changes
  if (seconds == 0.0 && pending_ != 0.0) {
    inject(pending_);
    pending_ = 0.0;
  }
  lag_ = seconds;
}

void FilterState::hold(double vctl) {
  charge_ = (filter_.c1 + filter_.c2) * vctl;
  across_r_ = 0.0;
  pending_ = 0.0;
}

void FilterState::drive(double current, double seconds) {
  // Exact for a constant current and the pump's decaying one: the total charge ramps, the drop
  // across R settles, and the pending charge drains through the lag
  const double series = filter_.c1 * filter_.c2 / (filter_.c1 + filter_.c2);
  const double tau = filter_.r * series;
  const double settled = current * tau / filter_.c2;
  charge_ += current * seconds;
  across_r_ = settled + (across_r_ - settled) * std::exp(-seconds / tau);
  if (pending_ != 0.0 && lag_ > 0.0) {
    const double released = -pending_ * std::expm1(-seconds / lag_);
    charge_ += released;
    across_r_ += pending_ * released_across(seconds, tau, lag_) / filter_.c2;
    pending_ -= released;
  }
}

double FilterState::mean_vctl(double seconds) const {
  const double series = filter_.c1 * filter_.c2 / (filter_.c1 + filter_.c2);
  const double tau = filter_.r * series;
  const double mean_drop = (seconds > 0.0) ? across_r_ * tau * (1.0 - std::exp(-seconds / tau)) / seconds : across_r_;
  double mean = (charge_ + filter_.c1 * mean_drop) / (filter_.c1 + filter_.c2);
  if (pending_ == 0.0 || !(lag_ > 0.0) || !(seconds > 0.0)) return mean;

  // Add the pending charge's share by three-point Gauss-Legendre, which is close to exact for a step
  // shorter than the lag
  const std::array<double, 3> node = {-std::sqrt(0.6), 0.0, std::sqrt(0.6)};
  const std::array<double, 3> weight = {5.0 / 9.0, 8.0 / 9.0, 5.0 / 9.0};
  double share = 0.0;
  for (int i = 0; i < 3; ++i) {
    const double t = 0.5 * seconds * (1.0 + node[i]);
    const double released = -pending_ * std::expm1(-t / lag_);
    const double drop = pending_ * released_across(t, tau, lag_) / filter_.c2;
    share += 0.5 * weight[i] * (released + filter_.c1 * drop) / (filter_.c1 + filter_.c2);
  }
  return mean + share;
}

RingCurve::RingCurve(std::vector<double> vctl, std::vector<double> hz, const std::string& name)
    : vctl_(std::move(vctl)), hz_(std::move(hz)), name_(name) {
  if (vctl_.size() != hz_.size() || vctl_.size() < 2)
    throw ParameterError(name_ + ": VCTL and frequency tables differ in length or hold fewer than 2 points");
  for (std::size_t i = 1; i < vctl_.size(); ++i) {
    if (!(vctl_[i] > vctl_[i - 1])) throw ParameterError(name_ + ": VCTL must rise");
    if (!(hz_[i] > hz_[i - 1])) throw ParameterError(name_ + ": frequency must rise with VCTL");
  }
  if (!(hz_.front() > 0.0)) throw ParameterError(name_ + ": frequency must be positive");
}

double RingCurve::frequency(double vctl) const {
  // Hold the end values outside the table, because vco_bias's steering saturates there
  return interpolate(vctl_, hz_, vctl);
}

double RingCurve::gain(double vctl) const {
  std::size_t segment = 0;
  while (segment + 2 < vctl_.size() && vctl >= vctl_[segment + 1]) ++segment;
  return (hz_[segment + 1] - hz_[segment]) / (vctl_[segment + 1] - vctl_[segment]);
}

double RingCurve::vctl_for(double frequency) const {
  if (frequency < hz_.front() || frequency > hz_.back())
    throw ParameterError(name_ + ": " + std::to_string(frequency * 1e-9) + " GHz lies outside the band (" +
                         std::to_string(hz_.front() * 1e-9) + " to " + std::to_string(hz_.back() * 1e-9) + " GHz)");
  return interpolate(hz_, vctl_, frequency);
}

double wrap(double value, double period) {
  double wrapped = std::fmod(value + 0.5 * period, period);
  if (wrapped < 0.0) wrapped += period;
  return wrapped - 0.5 * period;
}

Detector::Detector(std::vector<double> phase, std::vector<double> current, double gain)
    : phase_(std::move(phase)), gain_(gain) {
  if (!(gain > 0.0)) throw ParameterError("pd_gain must be positive");
  if (phase_.size() != current.size() || phase_.size() < 3)
    throw ParameterError("pd_phase_ps and pd_current_ua differ in length or hold fewer than 3 points");
  for (std::size_t i = 1; i < phase_.size(); ++i)
    if (!(phase_[i] > phase_[i - 1])) throw ParameterError("pd_phase_ps must rise");

  // Find the zero crossing nearest the middle, with rising current
  const double middle = 0.5 * (phase_.front() + phase_.back());
  bool found = false;
  double best = 0.0, slope = 0.0;
  for (std::size_t i = 1; i < phase_.size(); ++i) {
    if (current[i - 1] <= 0.0 && current[i] > 0.0) {
      const double at = phase_[i - 1] - current[i - 1] * (phase_[i] - phase_[i - 1]) / (current[i] - current[i - 1]);
      if (!found || std::fabs(at - middle) < std::fabs(best - middle)) {
        best = at;
        slope = (current[i] - current[i - 1]) / (phase_[i] - phase_[i - 1]);
        found = true;
      }
    }
  }
  if (!found) throw ParameterError("pd_current_ua never rises through zero, so the detector has no lock point");

  // Keep the branch that holds the zero, up to where the current changes sign again. Points past
  // that belong to the next period, and the line beyond them would cross zero a second time, a
  // false lock point at a rate slower than the bench's.
  std::size_t first = 0, last = phase_.size() - 1;
  for (std::size_t i = 1; i < phase_.size(); ++i)
    if (phase_[i - 1] <= best && best <= phase_[i]) {
      first = i - 1;
      last = i;
    }
  while (first > 0 && current[first - 1] <= 0.0) --first;
  while (last + 1 < phase_.size() && current[last + 1] > 0.0) ++last;
  if (last - first < 2) throw ParameterError("pd_current_ua holds fewer than 3 points on the branch of its lock point");
  phase_.assign(phase_.begin() + static_cast<long>(first), phase_.begin() + static_cast<long>(last) + 1);
  current.assign(current.begin() + static_cast<long>(first), current.begin() + static_cast<long>(last) + 1);

  // Fit the slope over the points within a tenth of the range of the lock point
  double sum_xy = 0.0, sum_xx = 0.0;
  const double reach = 0.1 * (phase_.back() - phase_.front());
  for (std::size_t i = 0; i < phase_.size(); ++i) {
    const double x = phase_[i] - best;
    if (std::fabs(x) <= reach) {
      sum_xy += x * (current[i]);
      sum_xx += x * x;
    }
  }
  if (sum_xx > 0.0 && sum_xy > 0.0) slope = sum_xy / sum_xx;
  if (!(slope > 0.0)) throw ParameterError("pd_current_ua falls with phase, so the loop would not lock");
  zero_ = best;
  normalised_.resize(phase_.size());
  for (std::size_t i = 0; i < phase_.size(); ++i) normalised_[i] = current[i] / slope;
}

double Detector::shape(double error) const {
  // Ideal Hogge detector without a curve, else the measured curve about its own zero
  if (phase_.empty()) return error;
  const double at = error + zero_;
  if (at <= phase_.front()) return normalised_.front() + (at - phase_.front());
  if (at >= phase_.back()) return normalised_.back() + (at - phase_.back());
  return interpolate(phase_, normalised_, at);
}

double Detector::charge(double error, double ui, double pump, double offset) const {
  return 2.0 * pump * gain_ * shape(wrap(error - offset, ui));
}

Lane::Lane(const Parameters& parameters) {
  filter_ = {parameters.scalar("filter_r_ohm"), parameters.scalar("filter_c1_f"), parameters.scalar("filter_c2_f")};
  if (!(filter_.r > 0.0 && filter_.c1 > 0.0 && filter_.c2 > 0.0)) throw ParameterError("filter values must be positive");

  // Read each band's ring curve where the parameters hold one
  for (int rate = 0; rate < kRateCount; ++rate) {
    const std::string name = std::string("ring_") + kRateName[rate];
    if (!parameters.has(name + "_vctl_v") && !parameters.has(name + "_hz")) continue;
    rings_[rate] = RingCurve(parameters.table(name + "_vctl_v"), parameters.table(name + "_hz"), name);
  }

  pump_ua_ = parameters.table("icp_ua", 1);
  for (double value : pump_ua_)
    if (!(value > 0.0)) throw ParameterError("icp_ua must be positive");
  if (parameters.has("icp_code")) {
    const auto& codes = parameters.table("icp_code", 1);
    if (codes.size() != 1 && codes.size() != kRateCount)
      throw ParameterError("icp_code holds one code or one a rate (1.62, 2.7, 5.4 Gb/s)");
    for (double value : codes) {
      if (value != std::floor(value) || value < 0 || value >= static_cast<double>(pump_ua_.size()))
        throw ParameterError("icp_code " + std::to_string(value) + " is not a code of icp_ua");
      codes_.push_back(static_cast<int>(value));
    }
  }

  // Detector and pump of each band, measured at the band's own code
  const auto& gains = parameters.table("pd_gain", 1);
  const auto& offsets = parameters.table("pd_offset_ps", 1);
  const auto& lags = parameters.table("pd_lag_ns", 1);
  for (const auto* values : {&gains, &offsets, &lags})
    if (values->size() != kRateCount)
      throw ParameterError("pd_gain, pd_offset_ps and pd_lag_ns hold one value a rate (1.62, 2.7, 5.4 Gb/s)");
  for (int rate = 0; rate < kRateCount; ++rate) {
    offsets_[rate] = offsets[rate] * 1e-12;
    if (!(lags[rate] > 0.0)) throw ParameterError("pd_lag_ns must be positive");
    lags_[rate] = lags[rate] * 1e-9;

    // Read the band's detector curve where the parameters hold one
    const std::string name = std::string("pd_") + kRateName[rate];
    if (!parameters.has(name + "_phase_ps") && !parameters.has(name + "_current_ua")) continue;
    const auto& phase = parameters.table(name + "_phase_ps", 3);
    std::vector<double> seconds(phase.size());
    for (std::size_t i = 0; i < phase.size(); ++i) seconds[i] = phase[i] * 1e-12;
    detectors_[rate] = Detector(seconds, parameters.table(name + "_current_ua", 3), gains[rate]);
    detector_read_[rate] = true;
  }
  duty_ = parameters.scalar("duty_pct") * 1e-2;
  if (!(duty_ > 0.3 && duty_ < 0.7)) throw ParameterError("duty_pct lies outside 30 to 70%");
  frequency_pump_ = parameters.scalar("ifreq_ua") * 1e-6;
  if (!(frequency_pump_ > 0.0)) throw ParameterError("ifreq_ua must be positive");
}

int Lane::code(int rate) const {
  if (codes_.empty()) throw ParameterError("missing icp_code");
  return codes_.size() == 1 ? codes_[0] : codes_[rate];
}

bool Lane::has_ring(int band) const { return band >= 0 && band < kRateCount && !rings_[band].empty(); }

bool Lane::has_detector(int band) const { return band >= 0 && band < kRateCount && detector_read_[band]; }

void Lane::check_band(int band) const {
  if (band < 0 || band >= kRateCount) throw std::invalid_argument("rate code must be 0, 1 or 2");
  if (has_ring(band) && has_detector(band)) return;

  // Name the missing curve
  const std::string name = kRateName[band];
  const std::string which = "band " + std::to_string(band) + " (" + name + ")";
  if (!has_ring(band))
    throw ParameterError(which + " is not measured: the parameters hold no ring_" + name + "_vctl_v and ring_" + name +
                         "_hz");
  if (!has_detector(band))
    throw ParameterError(which + " is not measured: the parameters hold no pd_" + name + "_phase_ps and pd_" + name +
                         "_current_ua");
}

const RingCurve& Lane::ring(int band) const {
  check_band(band);
  return rings_[band];
}

const Detector& Lane::detector(int band) const {
  check_band(band);
  return detectors_[band];
}

LoopSetup Lane::setup(int rate) const {
  check_band(rate);
  return setup(rate, code(rate));
}

LoopSetup Lane::setup(int rate, int code) const {
  check_band(rate);
  if (code < 0 || code >= code_count()) throw std::invalid_argument("pump code out of range");
  return {rate,   kBitRate[rate], pump_ua_[code] * 1e-6, offsets_[rate], duty_, filter_, rings_[rate], detectors_[rate],
          lags_[rate]};
}

Complex jitter_transfer(const LoopSetup& setup, double density, double frequency) {
  // Mean pump current 2 I gain density e / UI, ring gain in CK Hz/V, and clock timing moving
  // by -dF/F of a CK period each CK period, give G(s) = 4 I gain density Kvco Z(s) / s, behind
  // the pump's output pole.
  const double kvco = setup.ring.gain(setup.ring.vctl_for(setup.bit_rate / 2));
  const Complex s(0.0, 2.0 * M_PI * frequency);
  const Complex open = 4.0 * setup.pump * setup.detector.gain() * density * kvco * setup.filter.impedance(frequency) /
                       (s * (1.0 + s * setup.lag));
  return open / (1.0 + open);
}

double linear_bandwidth(const LoopSetup& setup, double density) {
  // Walk up in frequency past the peak, then bisect the -3 dB point
  const double target = 1.0 / std::sqrt(2.0);
  double low = 1e4, high = 1e4;
  while (std::abs(jitter_transfer(setup, density, high)) >= target) {
    low = high;
    high *= 1.1;
    if (high > 1e11) throw std::runtime_error("jitter transfer never falls to -3 dB");
  }
  for (int i = 0; i < 60; ++i) {
    const double middle = std::sqrt(low * high);
    if (std::abs(jitter_transfer(setup, density, middle)) >= target) low = middle; else high = middle;
  }
  return std::sqrt(low * high);
}

double linear_peaking_db(const LoopSetup& setup, double density) {
  double peak = 0.0;
  for (double f = 1e4; f < 1e10; f *= 1.01) peak = std::max(peak, std::abs(jitter_transfer(setup, density, f)));
  return 20.0 * std::log10(peak);
}

}  // namespace bierate
