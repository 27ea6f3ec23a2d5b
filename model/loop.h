// Lane loops in time, for the logic bench
#pragma once

#include <cstdint>
#include <memory>
#include <random>

#include "params.h"

namespace bierate {

// Lane controls as the logic drives them
struct Controls {
  int rate = 2;             // RATE[1:0]: 0 = 1.62, 1 = 2.7, 2 = 5.4 Gb/s
  int band = 4;             // BAND[2:0], one-hot, BAND2 = 2.7 GHz band, BAND0 = 0.81 GHz band
  int icp = 4;              // ICP[2:0], phase pump current code
  bool pfd_en = false;
  bool pd_en = false;
  bool filter_rst = true;   // holds VCTL at VSS
};

// Ring, dividers, frequency and phase loops, filter and the received data
// The clocks are levels that the bench samples after each advance(); the step must be
// short against the fastest clock the logic sees (wclk, 270 MHz at 5.4 Gb/s).
class LaneLoop {
 public:
  LaneLoop(const Parameters& parameters, double data_ppm, unsigned seed);
  ~LaneLoop();
  LaneLoop(LaneLoop&&) noexcept;
  LaneLoop& operator=(LaneLoop&&) noexcept;

  void set_controls(const Controls& controls);
  void advance(double seconds);

  // clocks and word into the logic
  bool refclk() const;
  bool divclk() const;
  bool wclk() const;
  bool rclk() const;
  std::uint32_t des() const;        // DES[19:0], valid around wclk's falling edge

  // bench stimulus
  void set_pattern(int order);      // 7 or 31: PRBS the bench transmitter sends
  void inject_errors(int count);    // flip one received bit in each of the next count words
  void set_divider_start(int state);// 0..19: start state of the CK/2 to wclk and rclk dividers
  void set_ring_offset(double ratio); // scale the ring's frequency (1.0 = as simulated), for failing cases
  void set_data_ppm(double ppm);    // step the data rate against the reference

  // state for the bench's checks and traces
  double time() const;
  double vctl() const;
  double ring_hz() const;
  double phase_error_ui() const;    // recovered clock against the data, wrapped to +-0.5
  bool data_locked() const;         // phase loop tracking, words carry the sent bits

 private:
  struct State;
  std::unique_ptr<State> state_;
};

}  // namespace bierate
