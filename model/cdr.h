// Clock recovery: detector, pump, filter and ring
#pragma once

#include <array>
#include <string>
#include <vector>

#include "params.h"
#include "signal.h"

namespace bierate {

// Rate codes as RATE[1:0] gives them
constexpr int kRateCount = 3;
constexpr std::array<double, kRateCount> kBitRate = {1.62e9, 2.7e9, 5.4e9};
constexpr std::array<const char*, kRateCount> kRateName = {"r162", "r270", "r540"};
constexpr std::array<double, kRateCount> kJitterTarget = {5.4e6, 10e6, 10e6};

// Series R and C1 from VCTL to ground, C2 across them
struct Filter {
  double r;
  double c1;
  double c2;

  double impedance_magnitude(double frequency) const;
  Complex impedance(double frequency) const;
};

// Charge on the filter, kept as total charge and the voltage across R
// Charge from the phase pump reaches VCTL through the pump's output pole (lag, s), so each
// packet arrives as a current that decays with that time constant.
class FilterState {
 public:
  FilterState(const Filter& filter, double vctl, double lag = 0.0);

  double vctl() const;
  void inject(double charge);
  void pump(double charge);
  void set_lag(double seconds);
  void hold(double vctl);
  // Constant current into VCTL for seconds, beside the pump's pending charge
  void drive(double current, double seconds);
  // Mean VCTL over the next seconds with no current but the pump's
  double mean_vctl(double seconds) const;
  double pending() const { return pending_; }

 private:
  Filter filter_;
  double charge_;
  double across_r_;
  double lag_;
  double pending_ = 0.0;
};

// Ring frequency (CK) against VCTL in one band
class RingCurve {
 public:
  RingCurve() = default;
  RingCurve(std::vector<double> vctl, std::vector<double> hz, const std::string& name);

  double frequency(double vctl) const;
  double gain(double vctl) const;  // Hz/V
  double vctl_for(double frequency) const;
  bool empty() const { return vctl_.empty(); }

 private:
  std::vector<double> vctl_;
  std::vector<double> hz_;
  std::string name_;
};

// Hogge detector and pump: net charge per data transition against the clock's timing error
class Detector {
 public:
  Detector() = default;
  // phase (s, clock from the eye centre) against net current (any unit), and the gain
  // against an ideal Hogge detector with 2I of error current
  Detector(std::vector<double> phase, std::vector<double> current, double gain = 1.0);

  // Error of the clock edge after a transition, in s, wrapped to +-ui/2, less the offset
  double shape(double error) const;
  double charge(double error, double ui, double pump, double offset) const;
  double curve_zero() const { return zero_; }
  double gain() const { return gain_; }

 private:
  std::vector<double> phase_;
  std::vector<double> normalised_;
  double zero_ = 0.0;
  double gain_ = 1.0;
};

double wrap(double value, double period);

// Everything the phase loop needs at one rate
struct LoopSetup {
  int rate;
  double bit_rate;
  double pump;     // A, reference current I; the error current is 2I
  double offset;   // s, clock late at lock when positive
  double duty;     // CK high time over period
  Filter filter;
  RingCurve ring;
  Detector detector;
  double lag = 0.0;  // s, the pump's output time constant
};

class Lane {
 public:
  explicit Lane(const Parameters& parameters);

  // A band's ring curve and detector curve may be left out of the parameters. Setting up that band,
  // or asking for its curves, then throws ParameterError.
  LoopSetup setup(int rate) const;
  LoopSetup setup(int rate, int code) const;
  int code(int rate) const;
  int code_count() const { return static_cast<int>(pump_ua_.size()); }
  const Filter& filter() const { return filter_; }
  const RingCurve& ring(int band) const;
  bool has_ring(int band) const;
  double frequency_pump() const { return frequency_pump_; }
  double duty() const { return duty_; }

  // Detector and pump as measured at each band's own code
  double offset(int band) const { return offsets_[band]; }
  double lag(int band) const { return lags_[band]; }
  const Detector& detector(int band) const;
  bool has_detector(int band) const;

 private:
  void check_band(int band) const;

  Filter filter_;
  std::array<RingCurve, kRateCount> rings_;
  std::vector<double> pump_ua_;
  std::vector<int> codes_;
  std::array<Detector, kRateCount> detectors_;
  std::array<bool, kRateCount> detector_read_{};
  std::array<double, kRateCount> offsets_{};
  std::array<double, kRateCount> lags_{};
  double duty_;
  double frequency_pump_;
};

// Linear model of the phase loop: clock timing over data timing
Complex jitter_transfer(const LoopSetup& setup, double density, double frequency);
double linear_bandwidth(const LoopSetup& setup, double density);
double linear_peaking_db(const LoopSetup& setup, double density);

}  // namespace bierate
