// Direct ngspice check of a device sized from the tables
#pragma once

#include "ngspice.hpp"
#include "query.hpp"

#include <filesystem>
#include <string>

namespace sizing {

struct SimulatedPoint {
    double vgs = 0.0;
    double id = 0.0;
    double gm = 0.0;
    double gds = 0.0;
    double cgg = 0.0;

    double ft() const;
};

struct Comparison {
    SimulatedPoint at_vgs;  // biased at the table's VGS
    SimulatedPoint at_id;   // biased at the table's ID
};

// The sized device swept in VGS at the table's VDS, on the corner named in the table header
std::string verify_deck(const MosTable& table, const DeviceSizing& device, const std::filesystem::path& library);

Comparison verify_sizing(const Simulator& simulator, const MosTable& table, const DeviceSizing& device,
                         const std::filesystem::path& work);

}  // namespace sizing
