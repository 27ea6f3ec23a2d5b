// Lane model command line

#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <string>

#include "cdr.h"
#include "figures.h"
#include "frontend.h"
#include "params.h"

using namespace bierate;

namespace {

void progress(const std::string& message) { std::cerr << "model: " << message << std::endl; }

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

double pattern_density() {
  const auto bits = prbs7(127, kPrbsSeed);
  int transitions = 0;
  for (int k = 0; k < 127; ++k) transitions += bits[k] != bits[(k + 126) % 127];
  return transitions / 127.0;
}

int choose_codes(const Parameters& parameters) {
  const Lane lane(parameters);
  std::printf("icp_code =");
  for (int rate = 0; rate < kRateCount; ++rate) {
    int best = 0;
    double best_error = 1e9;
    for (int code = 0; code < lane.code_count(); ++code) {
      const double bandwidth = linear_bandwidth(lane.setup(rate, code), pattern_density());
      const double error = std::fabs(std::log(bandwidth / kJitterTarget[rate]));
      if (error < best_error) {
        best_error = error;
        best = code;
      }
    }
    std::printf(" %d", best);
    progress(std::string(kRateName[rate]) + ": pump code " + std::to_string(best) + " for a linear bandwidth nearest " +
             std::to_string(kJitterTarget[rate] * 1e-6) + " MHz");
  }
  std::printf("\n");
  return 0;
}

void eye(const Parameters& parameters) {
  const Lane lane(parameters);
  const FrontEnd front = FrontEnd::from_parameters(parameters);
  progress("eye at the detector input, PRBS7 seed 0x76 at 5.4 Gb/s, 32 settling bits and 127 counted");
  const Eye result = lane_eye(front, lane.setup(2));
  figure("model_eye_width_ui", result.width_ui);
  figure("model_eye_height_mv", result.height_mv);
  figure("model_margin_mv", result.margin_mv);
  figure("model_margin_edges", result.edges);
}

void transfer(const Parameters& parameters) {
  const Lane lane(parameters);
  const FrontEnd front = FrontEnd::from_parameters(parameters);
  for (int rate = 0; rate < kRateCount; ++rate) {
    const LoopSetup setup = lane.setup(rate);
    progress(std::string(kRateName[rate]) + ": jitter transfer, pump code " + std::to_string(lane.code(rate)) + ", I " +
             std::to_string(setup.pump * 1e6) + " uA, detector gain " + std::to_string(setup.detector.gain()) +
             ", pump lag " + std::to_string(setup.lag * 1e9) + " ns, ring gain " +
             std::to_string(setup.ring.gain(setup.ring.vctl_for(setup.bit_rate / 2)) * 1e-9) + " GHz/V");
    const DataStream data = pattern_stream(front, 1.0 / setup.bit_rate);
    const JitterTransfer result = measure_jitter_transfer(setup, data);
    const std::string name = kRateName[rate];
    figure("jtran_bw_" + name + "_mhz", result.bandwidth_hz * 1e-6);
    figure("jtran_peak_" + name + "_db", result.peaking_db);
    figure("jtran_linear_bw_" + name + "_mhz", result.linear_bandwidth_hz * 1e-6);
    figure("jtran_linear_peak_" + name + "_db", result.linear_peaking_db);
    progress(name + ": " + std::to_string(result.runs) + " runs, " + std::to_string(result.edges) + " clock edges");
  }
}

void tolerance(const Parameters& parameters) {
  const Lane lane(parameters);
  const FrontEnd front = FrontEnd::from_parameters(parameters);
  const double duty_error = std::max(0.03, std::fabs(lane.duty() - 0.5));
  std::printf("# jitter tolerance: the error rate is an estimate of the model at 1e-9, assuming %.3g UI rms Gaussian "
              "random jitter on each eye edge, the larger of 10 ps and the band's detector offset and a duty error of "
              "+-%.3g%% in the worst of four sign combinations, and the PRBS7 eye of the channel and equaliser; no "
              "amplitude noise\n",
              kRandomJitterUi, duty_error * 100);
  for (int rate = 0; rate < kRateCount; ++rate) {
    const LoopSetup setup = lane.setup(rate);
    const double offset = std::max(10e-12, std::fabs(lane.offset(rate)));
    const DataStream data = pattern_stream(front, 1.0 / setup.bit_rate);
    for (double frequency : {20e6, 100e6}) {
      const Tolerance result = jitter_tolerance(setup, data, frequency, offset, duty_error);
      const std::string name = std::string("jtol_") + (frequency < 50e6 ? "20m_" : "100m_") + kRateName[rate] + "_ui";
      figure(name, result.amplitude_ui);
      progress(name + ": worst with offset " + std::to_string(result.offset_s * 1e12) + " ps and duty " +
               std::to_string(result.duty * 100) + "%, " + std::to_string(result.edges) + " bits simulated" +
               (result.capped ? ", passes at the search's top of 2 UIpp" : ""));
    }
  }
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: bierate_model PARAMS eye|jtran|jtol|all|codes" << std::endl;
    return 2;
  }
  const std::string command = argv[2];
  const std::clock_t started = std::clock();
  try {
    const Parameters parameters = Parameters::read(argv[1]);
    if (command == "codes") return choose_codes(parameters);
    if (command == "eye" || command == "all") eye(parameters);
    if (command == "jtran" || command == "all") transfer(parameters);
    if (command == "jtol" || command == "all") tolerance(parameters);
    if (command != "eye" && command != "jtran" && command != "jtol" && command != "all") {
      std::cerr << "model: unknown command " << command << std::endl;
      return 2;
    }
  } catch (const std::exception& error) {
    std::cerr << "model: failed: " << error.what() << std::endl;
    return 1;
  }
  progress("took " + std::to_string(static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC) + " CPU seconds");
  return 0;
}
