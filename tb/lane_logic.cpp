// rx_logic closed around the lane loops

#include "lane_logic.h"

#include <csignal>
#include <cstring>
#include <stdexcept>

#include <unistd.h>

#include "Vrx_logic.h"

namespace bierate {

namespace {
constexpr int REFCLK_RISE = 1;
constexpr int RCLK_RISE = 2;
constexpr std::size_t MAX_WORDS = 1 << 16;
const char* limited_program = "logic";

// Stop a model that no longer advances, rather than hang the sign-off run
void stop_on_alarm(int) {
  const char* tail = ": stopped at its time limit, the lane model did not finish a step\n";
  if (write(2, limited_program, std::strlen(limited_program)) < 0 || write(2, tail, std::strlen(tail)) < 0) _exit(3);
  _exit(3);
}

}  // namespace

void limit_run_time(const char* program, unsigned seconds) {
  limited_program = program;
  std::signal(SIGALRM, stop_on_alarm);
  alarm(seconds);
}

LogicLane::LogicLane(const Parameters& parameters, double data_ppm, unsigned seed)
    : loop_(new LaneLoop(parameters, data_ppm, seed)), logic_(new Vrx_logic) {
  logic_->rst_n = 0;
  logic_->reg_we = 0;
  logic_->reg_addr = 0;
  logic_->reg_wdata = 0;
  logic_->eval();
  apply_controls();
}

LogicLane::~LogicLane() { logic_->final(); }

double LogicLane::time() const { return loop_->time(); }

Controls LogicLane::controls() const {
  Controls controls;
  controls.rate = logic_->rate;
  controls.band = logic_->band;
  controls.icp = logic_->icp;
  controls.pfd_en = logic_->pfd_en;
  controls.pd_en = logic_->pd_en;
  controls.filter_rst = logic_->filter_rst;
  return controls;
}

void LogicLane::apply_controls() {
  const Controls now = controls();
  if (now.rate != applied_.rate || now.band != applied_.band || now.icp != applied_.icp ||
      now.pfd_en != applied_.pfd_en || now.pd_en != applied_.pd_en || now.filter_rst != applied_.filter_rst) {
    loop_->set_controls(now);
    applied_ = now;
  }
}

// Advance the loops one step and clock the logic on every edge they make
int LogicLane::step() {
  const bool refclk = logic_->refclk, rclk = logic_->rclk;
  loop_->advance(STEP);
  const bool changed = loop_->refclk() != refclk || loop_->rclk() != rclk || loop_->divclk() != bool(logic_->divclk) ||
                       loop_->wclk() != bool(logic_->wclk) || loop_->des() != logic_->des;
  if (!changed) return 0;

  logic_->refclk = loop_->refclk();
  logic_->divclk = loop_->divclk();
  logic_->wclk = loop_->wclk();
  logic_->rclk = loop_->rclk();
  logic_->des = loop_->des() & 0xFFFFF;
  logic_->eval();
  apply_controls();

  // Count events
  const bool filter_rst = logic_->filter_rst, lock = logic_->lock, fail = logic_->fail;
  if (filter_rst && !last_filter_rst_) ++filter_resets;
  if (lock && !last_lock_) ++lock_rises, last_lock_rise = time();
  if (!lock && last_lock_) ++lock_falls, last_lock_fall = time();
  if (fail && !last_fail_) last_fail_rise = time();
  if ((filter_rst && (logic_->pfd_en || logic_->pd_en)) || (logic_->pfd_en && logic_->pd_en)) ++control_conflicts;
  last_filter_rst_ = filter_rst;
  last_lock_ = lock;
  last_fail_ = fail;

  int edges = 0;
  if (logic_->refclk && !refclk) edges |= REFCLK_RISE;
  if (logic_->rclk && !rclk) {
    edges |= RCLK_RISE;
    if (recording_) {
      words_.push_back(logic_->word);
      if (words_.size() > MAX_WORDS) words_.pop_front();
    }
  }
  return edges;
}

void LogicLane::reset(double seconds) {
  logic_->rst_n = 0;
  run(seconds);
  logic_->rst_n = 1;
  reset_release = time();

  // Let the domains leave reset before the bus is used
  refclk_cycles(4);
}

void LogicLane::run(double seconds) {
  const double stop = time() + seconds;
  while (time() < stop) step();
}

bool LogicLane::run_until(const std::function<bool()>& done, double timeout) {
  const double stop = time() + timeout;
  while (time() < stop) {
    if ((step() & REFCLK_RISE) && done()) return true;
  }
  return done();
}

void LogicLane::refclk_cycles(int cycles) {
  while (cycles > 0) {
    if (step() & REFCLK_RISE) --cycles;
  }
}

// Drive the bus just after a refclk edge so that the logic samples it on the next one
void LogicLane::write(int address, std::uint32_t value) {
  refclk_cycles(1);
  logic_->reg_addr = address;
  logic_->reg_wdata = value;
  logic_->reg_we = 1;
  refclk_cycles(1);
  logic_->reg_we = 0;
}

std::uint32_t LogicLane::read(int address) {
  refclk_cycles(1);
  logic_->reg_addr = address;
  refclk_cycles(1);
  return logic_->reg_rdata;
}

void LogicLane::record(bool on) {
  recording_ = on;
  if (on) words_.clear();
}

}  // namespace bierate
