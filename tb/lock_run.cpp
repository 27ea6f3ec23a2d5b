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
    std::printf("lock_run: %s, data %+.0f ppm, parameters from %s\n", name.c_str(), DATA_PPM, argv[1]);
    lane.reset(0.1 * US);
    lane.write(RATE, rate);
    if (!lane.run_until([&] { return bool(lane.logic().lock); }, TIMEOUT)) {
      std::fprintf(stderr, "lock_run: no lock within %.0f us (fail = %d)\n", TIMEOUT / US, int(lane.logic().fail));
      return 1;
    }
    if (!lane.loop().data_locked()) {
      std::fprintf(stderr, "lock_run: lock set while the model's phase loop is not tracking the data\n");
      return 1;
    }
    std::printf("lock_run: band %d, pump code %d, VCTL %.4f V, ring %.6f GHz at lock\n", int(lane.logic().band),
                int(lane.logic().icp), lane.loop().vctl(), lane.loop().ring_hz() / 1e9);
    std::printf("lock_%s_us = %.3f\n", name.c_str(), (lane.last_lock_rise - lane.reset_release) / US);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "lock_run: %s\n", error.what());
    return 2;
  }
  return 0;
}
