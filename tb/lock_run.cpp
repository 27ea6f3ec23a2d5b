// Lock time from reset

#include <cstdio>
#include <cstdlib>
#include <string>

#include "Vrx_logic.h"
#include "lane_logic.h"

using namespace bierate;

namespace {
constexpr double US = 1e-6;
constexpr double DATA_PPM = 300.0;
constexpr double TIMEOUT = 200 * US;
const char* const STATE_NAMES[] = {"RESET", "ACQUIRE", "TRACK", "FAIL"};
}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: %s PARAMETERS r540|r270|r162\n", argv[0]);
    return 2;
  }
  const std::string name = argv[2];
  int rate = -1;
  if (name == "r162") rate = 0;
  if (name == "r270") rate = 1;
  if (name == "r540") rate = 2;
  if (rate < 0) {
    std::fprintf(stderr, "lock_run: unknown rate %s\n", name.c_str());
    return 2;
  }

  limit_run_time("lock_run", 60);
  try {
    const Parameters parameters = Parameters::read(argv[1]);
    LogicLane lane(parameters, DATA_PPM, 1);
    lane.loop().set_pattern(7);

    // Reset, select the rate, run to lock
    // Lock counts only while the model's phase loop tracks the data. A lock flag without it is
    // a false lock, which the run reports and runs on past.
    std::printf("lock_run: %s, data %+.0f ppm, parameters from %s\n", name.c_str(), DATA_PPM, argv[1]);
    lane.reset(0.1 * US);
    lane.write(RATE, rate);
    double false_lock = -1.0;
    const bool locked = lane.run_until(
        [&] {
          if (!lane.logic().lock) return false;
          if (lane.loop().data_locked()) return true;
          if (false_lock < 0) false_lock = lane.time();
          return false;
        },
        TIMEOUT);
    if (false_lock >= 0)
      std::printf("lock_run: lock first set at %.3f us while the model's phase loop was not tracking the data\n",
                  (false_lock - lane.reset_release) / US);
    if (locked) {
      std::printf("lock_run: band %d, pump code %d, VCTL %.4f V, ring %.6f GHz at lock\n", int(lane.logic().band),
                  int(lane.logic().icp), lane.loop().vctl(), lane.loop().ring_hz() / 1e9);
      std::printf("lock_%s_us = %.3f\n", name.c_str(), (lane.time() - lane.reset_release) / US);
      return 0;
    }

    // No lock: report the span and the state the logic ended in
    // The span is a measured miss, not an error, so the exit status stays 0 and the figure
    // has its own name, which a reader of lock times can't take for a lock.
    const double span = lane.time() - lane.reset_release;
    const int band = lane.logic().band, code = lane.logic().icp;
    const double vctl = lane.loop().vctl(), ring = lane.loop().ring_hz();
    const bool tracking = lane.loop().data_locked();
    const std::uint32_t status = lane.read(STATUS);
    std::printf("lock_run: no lock with the phase loop tracking within %.3f us of simulated time after reset\n",
                span / US);
    std::printf("lock_run: ended in state %s, lock %d, fail %d, retried %d, band %d, pump code %d, VCTL %.4f V, "
                "ring %.6f GHz, phase loop %s, lock rose %d times and fell %d times\n",
                STATE_NAMES[(status >> 4) & 3], int(status & 1), int((status >> 1) & 1), int((status >> 6) & 1), band,
                code, vctl, ring / 1e9, tracking ? "tracking" : "not tracking", lane.lock_rises, lane.lock_falls);
    std::printf("unlocked_%s_us = %.3f\n", name.c_str(), span / US);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "lock_run: %s\n", error.what());
    return 2;
  }
  return 0;
}
