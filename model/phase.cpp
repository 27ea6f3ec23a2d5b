// Phase loop in time, one clock edge a bit

#include "phase.h"

#include <cmath>
#include <stdexcept>

namespace bierate {

int DataStream::bit(long index) const {
  const long size = static_cast<long>(bits.size());
  return bits[static_cast<std::size_t>(((index % size) + size) % size)];
}

double DataStream::jitter(double time) const {
  if (jitter_pp == 0.0) return 0.0;
  return 0.5 * jitter_pp * std::sin(2.0 * M_PI * jitter_hz * time);
}

double DataStream::boundary(long index) const {
  const long size = static_cast<long>(crossing.size());
  const double nominal = static_cast<double>(index) * ui;
  return nominal + crossing[static_cast<std::size_t>(((index % size) + size) % size)] + jitter(nominal);
}

PhaseLoop::PhaseLoop(const LoopSetup& setup, const DataStream& data) : setup_(setup), data_(data) {
  if (data.bits.empty() || data.bits.size() != data.crossing.size() || !(data.ui > 0.0))
    throw std::invalid_argument("data stream needs bits, crossings and a bit time");
}

std::vector<double> PhaseLoop::run(long count, double first_edge) {
  const double ui = data_.ui;
  const double centre = setup_.ring.vctl_for(0.5 / ui);
  FilterState filter(setup_.filter, centre, setup_.lag);
  std::vector<double> edges(static_cast<std::size_t>(count));
  double time = first_edge;
  for (long k = 0; k < count; ++k) {
    if (k > 0) {
      // Step the ring by half a CK period, the high or the low part
      const double share = (k % 2) ? setup_.duty : 1.0 - setup_.duty;
      double interval = share * ui * 2.0;
      for (int pass = 0; pass < 2; ++pass) interval = share / setup_.ring.frequency(filter.mean_vctl(interval));
      filter.drive(0.0, interval);
      time += interval;
    }
    edges[static_cast<std::size_t>(k)] = time;

    // Pump the charge of a transition before this edge
    if (data_.transition(k)) {
      const double error = time - data_.boundary(k) - 0.5 * ui;
      filter.pump(setup_.detector.charge(error, ui, setup_.pump, setup_.offset));
    }
  }
  return edges;
}

std::vector<double> zero_crossings(const std::vector<double>& values, double t0, double step) {
  std::vector<double> times;
  for (std::size_t i = 1; i < values.size(); ++i) {
    const bool before = values[i - 1] >= 0.0, after = values[i] >= 0.0;
    if (before != after)
      times.push_back(t0 + step * (static_cast<double>(i - 1) + values[i - 1] / (values[i - 1] - values[i])));
  }
  return times;
}

double circular_mean(const std::vector<double>& times, double period) {
  double sine = 0.0, cosine = 0.0;
  for (double t : times) {
    sine += std::sin(2.0 * M_PI * t / period);
    cosine += std::cos(2.0 * M_PI * t / period);
  }
  if (times.empty() || std::hypot(sine, cosine) < 0.5 * static_cast<double>(times.size()))
    throw std::runtime_error("crossing phases are spread over the whole bit, so they have no mean");
  double mean = std::atan2(sine, cosine) / (2.0 * M_PI) * period;
  if (mean < 0.0) mean += period;
  return mean;
}

}  // namespace bierate
