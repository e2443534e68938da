#include "verify.hpp"

#include "build.hpp"
#include "errors.hpp"
#include "units.hpp"

#include <cmath>
#include <sstream>

namespace sizing {

namespace {

const Corner& table_corner(const MosTable& table)
{
    const Corner& corner = corner_by_name(table.info.corner);
    if (corner.vdd != table.info.vdd || corner.temperature != table.info.temperature ||
        table.info.models != "cornerMOSlv.lib " + corner.section)
        throw SizingError("table header does not match corner " + corner.name);
    return corner;
}

SimulatedPoint interpolate(const WaveData& data, std::size_t k, double t)
{
    auto value = [&](std::size_t column) {
        return data.rows[k][column] + (data.rows[k + 1][column] - data.rows[k][column]) * t;
    };
    SimulatedPoint point;
    point.vgs = value(0);
    point.id = std::fabs(value(1));
    point.gm = std::fabs(value(2));
    point.gds = std::fabs(value(3));
    point.cgg = value(4) + value(5) + value(6);
    return point;
}

// First segment where column goes through target, by linear interpolation
SimulatedPoint point_where(const WaveData& data, std::size_t column, double target, bool magnitude)
{
    for (std::size_t k = 0; k + 1 < data.rows.size(); ++k) {
        double a = data.rows[k][column];
        double b = data.rows[k + 1][column];
        if (magnitude) {
            a = std::fabs(a);
            b = std::fabs(b);
        }
        if ((a - target) * (b - target) <= 0.0 && a != b)
            return interpolate(data, k, (target - a) / (b - a));
    }
    throw SizingError("the check sweep does not reach " + format_number(target, 6));
}

}  // namespace

double SimulatedPoint::ft() const
{
    return gm / (2 * 3.14159265358979323846 * cgg);
}

std::string verify_deck(const MosTable& table, const DeviceSizing& device, const std::filesystem::path& library)
{
    const Corner& corner = table_corner(table);
    const bool pmos = table.is_pmos();
    const std::string instance = pmos ? "@n.xm0.nsg13_lv_pmos" : "@n.xm0.nsg13_lv_nmos";

    std::ostringstream out;
    out << "* " << table.info.device << " sizing check, corner " << corner.name << "\n";
    out << ".lib " << library.string() << " " << corner.section << "\n";
    out << ".temp " << format_number(corner.temperature) << "\n\n";

    if (pmos) {
        out << "vdd vdd 0 " << format_number(corner.vdd) << "\n";
        out << "vg vdd g 0\n";
        out << "vd vdd d " << format_number(device.vds) << "\n";
        out << "xm0 d g vdd vdd sg13_lv_pmos";
    } else {
        out << "vg g 0 0\n";
        out << "vd d 0 " << format_number(device.vds) << "\n";
        out << "xm0 d g 0 0 sg13_lv_nmos";
    }
    out << " w=" << format_number(device.w, 6) << "u l=" << format_number(device.l) << "u ng=" << device.fingers
        << "\n";

    // Op variables left out of save come back holding the last sweep point on every row
    std::string vectors;
    for (const char* variable : {"ids", "gm", "gds", "cgg", "cgsol", "cgdol"})
        vectors += " " + instance + "[" + variable + "]";
    out << "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "save" << vectors << "\n";
    out << "dc vg 0 " << format_number(corner.vdd) << " 0.0005\n";
    out << "wrdata verify.txt" << vectors << "\n";
    out << ".endc\n.end\n";
    return out.str();
}

Comparison verify_sizing(const Simulator& simulator, const MosTable& table, const DeviceSizing& device,
                         const std::filesystem::path& work)
{
    simulator.check();
    simulator.run(work, "verify", verify_deck(table, device, simulator.mos_library()));
    WaveData data = read_wrdata(work / "verify.txt", 7);
    require_varying(data, 1, work / "verify.txt");

    Comparison result;
    result.at_vgs = point_where(data, 0, device.bias.vgs, false);
    result.at_id = point_where(data, 1, device.id, true);
    return result;
}

}  // namespace sizing
