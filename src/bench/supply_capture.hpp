#pragma once

#include <string>
#include <vector>

#include "bench/sizing.hpp"
#include "config.hpp"
#include "engine/job.hpp"

namespace ns::bench {

// The capture check at one supply (decks/supply_capture.sp): the bench's circuit with the design
// point's drivers, dummies, unit and load copies, with the period, source slew and step limits of
// the 1.8 V bench multiplied by time_scale. Edge 1 stores 0 and search.capture_cycles edges
// follow, each tested, with data a quarter period before every edge.
engine::Job plan_capture(const Config& config, const Corner& corner, const CellEntry& cell, double ratio, const DriverSize& clk,
                         const DriverSize& d, double time_scale);
int capture_transients(const Config& config);

// The data source's PWL points for the pattern, in the deck's parameters. The driver inverts, so
// the source is high while D is 0.
std::string capture_data_pwl(int edges);

}  // namespace ns::bench
