// Logic bench around the lane loops

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "Vrx_logic.h"
#include "lane_logic.h"

using namespace bierate;

namespace {

constexpr double US = 1e-6;
constexpr double LOCK_TIMEOUT = 120 * US;
constexpr double FAIL_TIMEOUT = 300 * US;
constexpr double DATA_PPM = 300.0;
constexpr double WINDOW = 1024 / 135e6;
constexpr int RESET_CYCLES = 256;
constexpr unsigned SEED = 1;

// Band and default pump code of each rate
const int BAND_OF_RATE[3] = {0b001, 0b010, 0b100};
const int ICP_OF_RATE[3] = {1, 3, 1};
const char* RATE_NAME[3] = {"1.62 Gb/s", "2.7 Gb/s", "5.4 Gb/s"};

enum State { RESET_STATE = 0, ACQUIRE_STATE = 1, TRACK_STATE = 2, FAIL_STATE = 3 };

int failures = 0;
int cases = 0;
std::string current;

void check(bool condition, const std::string& what) {
  if (condition) return;
  ++failures;
  std::printf("  FAIL %s: %s\n", current.c_str(), what.c_str());
  std::fflush(stdout);
}

void begin(const std::string& name) {
  current = name;
  ++cases;
  std::printf("case %d: %s\n", cases, name.c_str());
  std::fflush(stdout);
}

void note(const char* format, double value) {
  std::printf("  ");
  std::printf(format, value);
  std::printf("\n");
  std::fflush(stdout);
}

// Fresh lane from reset, with the rate written at once
std::unique_ptr<LogicLane> start(const Parameters& parameters, int rate, double ring_offset = 1.0,
                                 int pattern = 7, int divider_start = 0) {
  auto lane = std::make_unique<LogicLane>(parameters, DATA_PPM, SEED);
  lane->loop().set_ring_offset(ring_offset);
  lane->loop().set_pattern(pattern);
  lane->loop().set_divider_start(divider_start);
  lane->reset(0.1 * US);
  lane->write(RATE, rate);
  return lane;
}

bool locked(LogicLane& lane) { return lane.logic().lock; }

// Lane controls and status while locked at a rate
void check_track(LogicLane& lane, int rate) {
  Vrx_logic& logic = lane.logic();
  check(logic.lock && !logic.fail, "lock set and fail clear");
  check(logic.pd_en && !logic.pfd_en && !logic.filter_rst, "phase loop on, frequency loop off, filter released");
  check(logic.rate == rate, "rate output follows the register");
  check(logic.band == BAND_OF_RATE[rate], "band from the rate");
  check(logic.icp == ICP_OF_RATE[rate], "default pump code of the band");
  check(lane.loop().data_locked(), "model's phase loop tracks the data");
  const std::uint32_t status = lane.read(STATUS);
  check((status & 3) == 1 && ((status >> 4) & 3) == TRACK_STATE, "status reads lock in track");
  const std::uint32_t count = lane.read(COUNT);
  check(count >= 1022 && count <= 1026, "last window within 2000 ppm");
  check(lane.control_conflicts == 0, "filter reset, frequency loop and phase loop never on together");
}

bool lock_from_reset(LogicLane& lane, int rate) {
  // Hold the filter first
  Vrx_logic& logic = lane.logic();
  check(logic.filter_rst && !logic.pfd_en && !logic.pd_en, "filter held in reset after reset");
  lane.refclk_cycles(RESET_CYCLES / 2);
  check(logic.filter_rst && !logic.pfd_en, "filter still held during the reset step");
  const bool done = lane.run_until([&] { return locked(lane); }, LOCK_TIMEOUT);
  check(done, "lock within " + std::to_string(int(LOCK_TIMEOUT / US)) + " us");
  if (!done) return false;
  note("lock after %.2f us", (lane.last_lock_rise - lane.reset_release) / US);
  check(lane.filter_resets == 0, "no filter reset on the way to lock");
  lane.refclk_cycles(64);
  check_track(lane, rate);
  return true;
}

// Serial stream of recorded words, bit 0 of each word first
std::vector<int> serial_bits(const std::deque<std::uint64_t>& words) {
  std::vector<int> bits;
  for (const std::uint64_t word : words)
    for (int k = 0; k < 40; ++k) bits.push_back((word >> k) & 1);
  return bits;
}

// Bits that break the recurrence of x^order + x^tap + 1
int recurrence_errors(const std::vector<int>& bits, int order, int tap) {
  int errors = 0;
  for (std::size_t n = order; n < bits.size(); ++n)
    if (bits[n] != (bits[n - order] ^ bits[n - tap])) ++errors;
  return errors;
}

bool prbs_synced(LogicLane& lane) { return (lane.read(STATUS) >> 2) & 1; }

// Cases

void lock_case(const Parameters& parameters, int rate) {
  begin(std::string("lock at ") + RATE_NAME[rate]);
  auto lane = start(parameters, rate);
  lock_from_reset(*lane, rate);
}

void ring_fail_case(const Parameters& parameters) {
  begin("ring that can't reach its target: both tries time out and fail is set");
  auto lane = start(parameters, 2, 0.6);
  const bool done = lane->run_until([&] { return bool(lane->logic().fail); }, FAIL_TIMEOUT);
  check(done, "fail set");
  if (!done) return;
  const double expected = 2 * (RESET_CYCLES / 135e6 + 12 * WINDOW);
  const double took = lane->last_fail_rise - lane->reset_release;
  note("fail after %.2f us", took / US);
  check(std::fabs(took - expected) < 0.5 * WINDOW, "fail after two tries of 12 windows each");
  check(lane->lock_rises == 0, "lock never set");
  check(lane->filter_resets == 2, "filter reset once between the tries and held in fail");
  const std::uint32_t status = lane->read(STATUS);
  check(((status >> 4) & 3) == FAIL_STATE && (status >> 6 & 1), "status reads fail after a retry");

  // Stay stopped
  lane->run(20 * US);
  Vrx_logic& logic = lane->logic();
  check(logic.fail && !logic.lock && logic.filter_rst && !logic.pfd_en && !logic.pd_en, "stopped in fail");
  check(lane->filter_resets == 2, "no further try");
}

void rate_write_case(const Parameters& parameters) {
  begin("rate write in track restarts and relocks");
  auto lane = start(parameters, 2);
  if (!lock_from_reset(*lane, 2)) return;
  lane->write(PRBS, 1);
  lane->write(PUMP, 0x03);
  lane->write(RATE, 1);
  lane->refclk_cycles(2);
  Vrx_logic& logic = lane->logic();
  check(!logic.lock && logic.filter_rst && !logic.pd_en && !logic.pfd_en, "lock cleared and filter reset at once");
  check(logic.rate == 1 && logic.band == BAND_OF_RATE[1], "new rate and band");
  check(lane->read(PRBS) == 1 && lane->read(PUMP) == 0x03, "registers kept");
  const double write = lane->time();
  const int resets = lane->filter_resets;
  const bool done = lane->run_until([&] { return locked(*lane); }, LOCK_TIMEOUT);
  check(done, "relock at 2.7 Gb/s");
  if (!done) return;
  note("relock after %.2f us", (lane->last_lock_rise - write) / US);
  check(lane->filter_resets == resets, "one filter reset for the restart");
  lane->refclk_cycles(64);
  check_track(*lane, 1);
}

void band_write_case(const Parameters& parameters) {
  begin("band override write in fail restarts and locks");
  auto lane = start(parameters, 1);
  lane->write(PRBS, 2);
  lane->write(BAND, 0x11);
  lane->refclk_cycles(2);
  check(lane->logic().band == 0b001, "band override applied");
  const bool failed = lane->run_until([&] { return bool(lane->logic().fail); }, FAIL_TIMEOUT);
  check(failed, "the 0.81 GHz band can't reach 1.35 GHz, so fail is set");
  if (!failed) return;
  check(lane->lock_rises == 0, "lock never set");

  lane->write(BAND, 0x00);
  lane->refclk_cycles(2);
  Vrx_logic& logic = lane->logic();
  check(!logic.fail && !logic.lock && logic.filter_rst, "fail cleared and filter reset at once");
  check(logic.band == BAND_OF_RATE[1] && logic.rate == 1, "band from the rate again, rate kept");
  check(lane->read(PRBS) == 2 && lane->read(RATE) == 1, "registers kept");
  const double write = lane->time();
  const bool done = lane->run_until([&] { return locked(*lane); }, LOCK_TIMEOUT);
  check(done, "lock after leaving fail");
  if (!done) return;
  note("lock after %.2f us", (lane->last_lock_rise - write) / US);
  lane->refclk_cycles(64);
  check_track(*lane, 1);
}

void lock_loss_case(const Parameters& parameters) {
  begin("frequency step over 2000 ppm drops lock, and the lane relocks");
  auto lane = start(parameters, 2);
  if (!lock_from_reset(*lane, 2)) return;

  // Step the data 4000 ppm
  lane->loop().set_data_ppm(4000.0);
  const double step = lane->time();
  const bool lost = lane->run_until([&] { return !locked(*lane); }, 4 * WINDOW);
  check(lost, "lock dropped within four windows");
  if (!lost) return;
  note("lock lost after %.2f us", (lane->last_lock_fall - step) / US);
  lane->refclk_cycles(2);
  check(lane->logic().pfd_en && !lane->logic().pd_en && !lane->logic().filter_rst,
        "back to acquisition without a filter reset");

  // Step back and relock
  lane->loop().set_data_ppm(DATA_PPM);
  const double back = lane->time();
  const bool done = lane->run_until([&] { return locked(*lane); }, LOCK_TIMEOUT);
  check(done, "relock");
  if (!done) return;
  note("relock after %.2f us", (lane->last_lock_rise - back) / US);
  lane->refclk_cycles(64);
  check_track(*lane, 2);
}

void prbs_case(const Parameters& parameters, int order, int rate) {
  const int mode = order == 7 ? 1 : 2;
  const int tap = order == 7 ? 6 : 28;
  begin("PRBS" + std::to_string(order) + " checker at " + RATE_NAME[rate] + ": zero on a clean stream, exactly N for N errors");
  auto lane = start(parameters, rate, 1.0, order);
  if (!lock_from_reset(*lane, rate)) return;
  lane->write(PRBS, mode);
  const bool synced = lane->run_until([&] { return prbs_synced(*lane); }, 2 * US);
  check(synced, "checker in sync");
  if (!synced) return;

  // Clean stream
  lane->write(ERRORS, 0);
  lane->run(0.5 * US);
  check(lane->read(ERRORS) == 0, "count cleared");
  lane->record(true);
  lane->run(10 * US);
  lane->record(false);
  check(lane->read(ERRORS) == 0, "no error in 10 us of clean stream");
  const auto bits = serial_bits(lane->words());
  check(bits.size() > 10000, "words recorded");
  check(recurrence_errors(bits, order, tap) == 0, "received words in serial order");

  // Errors arriving while the count is read
  const int burst = 25;
  const int spread = 15;
  lane->loop().inject_errors(burst);
  std::uint32_t last = 0;
  bool rising = true, bounded = true, partial = false;
  for (int i = 0; i < 40; ++i) {
    const std::uint32_t now = lane->read(ERRORS);
    rising = rising && now >= last;
    bounded = bounded && now <= burst;
    partial = partial || (now > 0 && now < burst);
    last = now;
  }
  for (int i = 0; i < spread; ++i) {
    lane->loop().inject_errors(1);
    lane->run(0.05 * US);
    const std::uint32_t now = lane->read(ERRORS);
    rising = rising && now >= last;
    bounded = bounded && now <= std::uint32_t(burst + i + 1);
    last = now;
  }
  lane->run(1 * US);
  const std::uint32_t total = lane->read(ERRORS);
  note("errors counted %.0f", total);
  check(partial, "count read while a burst of errors arrives");
  check(rising, "count never steps back while read");
  check(bounded, "count never ahead of the errors injected");
  check(total == std::uint32_t(burst + spread), "count equals the errors injected");
  check(prbs_synced(*lane), "checker still in sync");

  // Generator on the word
  lane->write(PRBS, 0x10 | mode);
  lane->run(0.5 * US);
  lane->record(true);
  lane->run(2 * US);
  lane->record(false);
  const auto generated = serial_bits(lane->words());
  check(generated.size() > 2000 && recurrence_errors(generated, order, tap) == 0, "generator's words in serial order");
}

void gearbox_case(const Parameters& parameters) {
  begin("gearbox: words in serial order for each divider start state");
  int misordered = 0, unsynced = 0, counted = 0;
  for (int state = 0; state < 20; ++state) {
    auto lane = start(parameters, 2, 1.0, 7, state);
    if (!lane->run_until([&] { return locked(*lane); }, LOCK_TIMEOUT)) {
      check(false, "lock with divider start state " + std::to_string(state));
      continue;
    }
    lane->write(PRBS, 1);
    if (!lane->run_until([&] { return prbs_synced(*lane); }, 2 * US)) ++unsynced;
    lane->write(ERRORS, 0);
    lane->record(true);
    lane->run(2 * US);
    lane->record(false);
    const auto bits = serial_bits(lane->words());
    if (bits.size() < 2000 || recurrence_errors(bits, 7, 6) != 0) ++misordered;
    if (lane->read(ERRORS) != 0) ++counted;
  }
  check(misordered == 0, std::to_string(misordered) + " start states give words out of serial order");
  check(unsynced == 0, std::to_string(unsynced) + " start states leave the checker out of sync");
  check(counted == 0, std::to_string(counted) + " start states count errors on a clean stream");
}

void register_case(const Parameters& parameters) {
  begin("register read-back");
  auto lane = std::make_unique<LogicLane>(parameters, DATA_PPM, SEED);
  lane->reset(0.1 * US);
  Vrx_logic& logic = lane->logic();

  // Values after reset
  const std::uint32_t after_reset[5] = {lane->read(RATE), lane->read(BAND), lane->read(PUMP), lane->read(PRBS),
                                        lane->read(ERRORS)};
  const std::uint32_t expected[5] = {2, 0, 0, 0, 0};
  for (int address = 0; address < 5; ++address)
    check(after_reset[address] == expected[address], "reset value of register " + std::to_string(address));
  for (int address = 7; address < 16; ++address) check(lane->read(address) == 0, "unused address reads 0");
  check(logic.rate == 2 && logic.band == 0b100 && logic.icp == ICP_OF_RATE[2], "lane controls after reset");

  // Pump code override and per-band default
  lane->write(PUMP, 0xFFFFFFFF);
  check(lane->read(PUMP) == 0x17, "pump register keeps its fields only");
  lane->refclk_cycles(2);
  check(logic.icp == 7, "pump code override");
  lane->write(PUMP, 0x02);
  lane->refclk_cycles(2);
  check(lane->read(PUMP) == 0x02 && logic.icp == ICP_OF_RATE[2], "override off gives the band's default");

  // Band override and rate
  lane->write(BAND, 0x12);
  lane->refclk_cycles(2);
  check(lane->read(BAND) == 0x12 && logic.band == 0b010 && logic.icp == ICP_OF_RATE[1], "band override and its pump code");
  lane->write(RATE, 3);
  check(lane->read(RATE) == 2, "rate 3 ignored");
  lane->write(RATE, 0);
  lane->refclk_cycles(2);
  check(lane->read(RATE) == 0 && logic.rate == 0 && logic.band == 0b010, "rate written, band still overridden");
  lane->write(BAND, 0x02);
  lane->refclk_cycles(2);
  check(lane->read(BAND) == 0x02 && logic.band == 0b001 && logic.icp == ICP_OF_RATE[0], "band from the rate");

  // PRBS mode
  lane->write(PRBS, 0x12);
  check(lane->read(PRBS) == 0x12, "PRBS mode");
  lane->write(PRBS, 0x03);
  check(lane->read(PRBS) == 0x00, "PRBS pattern 3 reads as off");

  // Status and count are read-only
  const std::uint32_t status = lane->read(STATUS) & 0x73;
  lane->write(STATUS, 0xFFFFFFFF);
  lane->write(COUNT, 0xFFFFFFFF);
  check((lane->read(STATUS) & 0x73) == status, "status ignores writes");
  lane->run(2 * WINDOW);
  const std::uint32_t count = lane->read(COUNT);
  check(count > 0 && count < 4096, "count reads the last window");
  check(!logic.lock && !logic.fail, "no lock or fail from register writes alone");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s PARAMETERS\n", argv[0]);
    return 2;
  }
  Parameters parameters;
  try {
    parameters = Parameters::read(argv[1]);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 2;
  }
  std::printf("logic_bench: parameters from %s\n", argv[1]);
  limit_run_time("logic_bench", 300);

  try {
    for (int rate = 2; rate >= 0; --rate) lock_case(parameters, rate);
    ring_fail_case(parameters);
    rate_write_case(parameters);
    band_write_case(parameters);
    lock_loss_case(parameters);
    prbs_case(parameters, 7, 2);
    prbs_case(parameters, 31, 0);
    gearbox_case(parameters);
    register_case(parameters);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 2;
  }

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return 0;
}
