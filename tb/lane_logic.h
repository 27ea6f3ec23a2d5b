// rx_logic closed around the lane loops
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <string>

#include "loop.h"
#include "params.h"

class Vrx_logic;

namespace bierate {

// Register addresses
enum Register : int { RATE = 0, BAND = 1, PUMP = 2, PRBS = 3, ERRORS = 4, STATUS = 5, COUNT = 6 };

// End the program with a message if it runs longer than seconds of wall time
void limit_run_time(const char* program, unsigned seconds);

class LogicLane {
 public:
  static constexpr double STEP = 0.1e-9;

  LogicLane(const Parameters& parameters, double data_ppm, unsigned seed);
  ~LogicLane();

  // Run
  void reset(double seconds);
  void run(double seconds);
  bool run_until(const std::function<bool()>& done, double timeout);
  void refclk_cycles(int cycles);

  // Register bus
  void write(int address, std::uint32_t value);
  std::uint32_t read(int address);

  // Received words, one a rclk cycle, while recording
  void record(bool on);
  std::deque<std::uint64_t>& words() { return words_; }

  double time() const;
  LaneLoop& loop() { return *loop_; }
  Vrx_logic& logic() { return *logic_; }
  Controls controls() const;

  // Events counted since construction
  int filter_resets = 0;
  int lock_rises = 0;
  int lock_falls = 0;
  int control_conflicts = 0;
  double reset_release = 0.0;
  double last_lock_rise = -1.0;
  double last_lock_fall = -1.0;
  double last_fail_rise = -1.0;

 private:
  int step();
  void apply_controls();

  std::unique_ptr<LaneLoop> loop_;
  std::unique_ptr<Vrx_logic> logic_;
  Controls applied_;
  bool recording_ = false;
  std::deque<std::uint64_t> words_;
  bool last_filter_rst_ = true;
  bool last_lock_ = false;
  bool last_fail_ = false;
};

}  // namespace bierate
