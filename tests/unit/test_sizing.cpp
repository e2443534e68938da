// Unit tests of the sizing library on tables with known answers

#include "build.hpp"
#include "errors.hpp"
#include "ngspice.hpp"
#include "query.hpp"
#include "table.hpp"
#include "units.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace sizing;
namespace fs = std::filesystem;

namespace {

int passed = 0;
int failed = 0;
fs::path cases = "tests/cases/sizing";

void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", name.c_str());
    }
}

void check_near(double actual, double expected, double tolerance, const std::string& name)
{
    bool ok = std::fabs(actual - expected) <= tolerance * std::fabs(expected);
    if (!ok)
        std::printf("     %s: got %.9g, expected %.9g\n", name.c_str(), actual, expected);
    check(ok, name);
}

void check_close(double actual, double expected, double absolute, const std::string& name)
{
    bool ok = std::fabs(actual - expected) <= absolute;
    if (!ok)
        std::printf("     %s: got %.9g, expected %.9g\n", name.c_str(), actual, expected);
    check(ok, name);
}

// Passes when body throws Error, and the message contains `fragment` if given
template <typename Error>
void check_throws(const std::function<void()>& body, const std::string& name, const std::string& fragment = "")
{
    try {
        body();
    } catch (const Error& error) {
        bool ok = std::string(error.what()).find(fragment) != std::string::npos;
        if (!ok)
            std::printf("     %s: message was '%s'\n", name.c_str(), error.what());
        check(ok, name);
        return;
    } catch (const std::exception& error) {
        std::printf("     %s: wrong exception '%s'\n", name.c_str(), error.what());
        check(false, name);
        return;
    }
    std::printf("     %s: nothing thrown\n", name.c_str());
    check(false, name);
}

// Square-law device

// ID = W * k / (2 L) * (W / 1 um)^0.05 * Vov^2 with k = 200 uA/V^2, VT = 0.3 V,
// lambda = 0.1 / L, Cgg = 2/3 Cox W L with Cox = 10 fF/um^2. Every dependence on
// W and L is a power law, so the table's interpolation between sweeps is exact.
const double pi = 3.14159265358979323846;
const double k_prime = 200e-6;
const double vt = 0.3;
const double width_exponent = 0.05;

double square_law_id_w(double l, double w, double vov)
{
    return k_prime / (2 * l) * std::pow(w, width_exponent) * vov * vov;
}

MosTable square_law_table()
{
    MosTable table;
    table.info = TableInfo{"sg13_lv_nmos", "tt", 1.2, 27.0, "cornerMOSlv.lib mos_tt", "square law"};
    table.lengths = {0.2, 0.5, 1.0};
    table.widths = {1.0, 2.0, 10.0};
    table.vds = {0.6};

    for (double l : table.lengths) {
        for (double w : table.widths) {
            GmidCurve curve{l, w, 0.6, {}};

            // Leakage floor below threshold, so gm/ID folds back at the first point
            BiasPoint floor;
            floor.vgs = 0.3;
            floor.vth = vt;
            floor.id_w = 1e-9;
            floor.gm_id = 20.0;
            floor.gds_id = 0.1 / l;
            floor.ft = 1e6;
            floor.cgg_w = 2.0 / 3 * 10e-15 * l;
            floor.cdd_w = 1e-15;
            curve.points.push_back(floor);

            for (int n = 0; n <= 170; ++n) {
                double vov = 0.05 + 0.005 * n;
                BiasPoint p;
                p.vgs = vt + vov;
                p.vth = vt;
                p.vdsat = vov;
                p.id_w = square_law_id_w(l, w, vov);
                p.gm_id = 2 / vov;
                p.gds_id = 0.1 / l;
                p.cgg_w = 2.0 / 3 * 10e-15 * l;
                p.ft = p.gm_id * p.id_w / (2 * pi * p.cgg_w);
                p.cdd_w = 1e-15;
                curve.points.push_back(p);
            }
            table.gmid.push_back(curve);
        }
    }

    for (double l : table.lengths) {
        for (double w : table.widths) {
            SwitchCurve curve{l, w, {}};
            for (int n = 0; n <= 24; ++n) {
                double vch = 0.05 * n;
                curve.points.push_back(SwitchPoint{vch, k_prime / l * std::max(0.0, 1.2 - vch - vt), 1e-15 * l});
            }
            table.switches.push_back(curve);
        }
    }
    return table;
}

// PMOS switch of half the NMOS strength, conducting above VT
MosTable square_law_pmos()
{
    MosTable table = square_law_table();
    table.info.device = "sg13_lv_pmos";
    for (SwitchCurve& curve : table.switches)
        for (SwitchPoint& p : curve.points)
            p.gon_w = k_prime / (2 * curve.l) * std::max(0.0, p.vch - vt);
    return table;
}

// Delay of the form t0 + k * C / Wn, with different constants for each edge
InverterTable rc_inverter_table()
{
    InverterTable table;
    table.info = TableInfo{"inverter", "tt", 1.2, 27.0, "cornerMOSlv.lib mos_tt", "rc model"};
    table.l = 0.13;
    table.wp_ratio = 2.0;
    table.widths = {0.5, 1.0, 2.0, 4.0};
    table.loads = {0.0, 5e-15, 10e-15, 50e-15, 100e-15};
    for (double wn : table.widths) {
        for (double load : table.loads) {
            double tplh = 10e-12 + 5000 * load / wn;
            double tphl = 12e-12 + 4000 * load / wn;
            table.grid.push_back(DelayPoint{wn, load, tplh, tphl, 2 * tplh, 2 * tphl});
        }
    }
    return table;
}

fs::path scratch_folder()
{
    fs::path folder = fs::temp_directory_path() / "habsp_test_sizing";
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// Tests

void test_units()
{
    check_near(parse_value("10u"), 10e-6, 1e-12, "parse 10u");
    check_near(parse_value("20f"), 20e-15, 1e-12, "parse 20f");
    check_near(parse_value("3meg"), 3e6, 1e-12, "parse 3meg");
    check_near(parse_value("1.5k"), 1500, 1e-12, "parse 1.5k");
    check_near(parse_value("10e-6"), 10e-6, 1e-12, "parse 10e-6");
    check_near(parse_value("2m"), 2e-3, 1e-12, "parse 2m is milli");
    check_throws<SizingError>([] { parse_value("abc"); }, "parse rejects text");
    check_throws<SizingError>([] { parse_value("10x"); }, "parse rejects unknown suffix", "suffix");
    check(format_si(2.35e-5, "A") == "23.5 uA", "format 23.5 uA");
    check(format_si(1.2e9, "Hz") == "1.2 GHz", "format 1.2 GHz");
    check(format_si(0.0, "F") == "0 F", "format zero");

    double value = 0.0;
    check(!parse_number("nan", value), "table numbers reject nan");
    check(!parse_number("1e400", value), "table numbers reject overflow");
}

void test_square_law_lookup()
{
    MosTable table = square_law_table();

    // On a swept length and width: Vov = 2 / (gm/ID) = 0.2 V
    BiasPoint p = bias_at_gmid(table, 0.5, 1.0, 0.6, 10.0);
    check_near(p.id_w, square_law_id_w(0.5, 1.0, 0.2), 1e-3, "ID/W at L 0.5 gm/ID 10");
    check_close(p.vgs, 0.5, 1e-4, "VGS at L 0.5 gm/ID 10");
    check_near(p.gm_id / p.gds_id, 50.0, 1e-6, "intrinsic gain at L 0.5");
    check_near(p.ft, 10 * square_law_id_w(0.5, 1.0, 0.2) / (2 * pi * 2.0 / 3 * 10e-15 * 0.5), 1e-3,
               "fT at L 0.5 gm/ID 10");

    // Off the VGS grid, so gm/ID is interpolated between points
    double vov = 2 / 12.3;
    p = bias_at_gmid(table, 0.5, 1.0, 0.6, 12.3);
    check_near(p.id_w, square_law_id_w(0.5, 1.0, vov), 2e-3, "ID/W at gm/ID 12.3");
    check_close(p.vdsat, vov, 1e-4, "VDSAT at gm/ID 12.3");

    // Between lengths and between widths
    p = bias_at_gmid(table, 0.35, 1.0, 0.6, 10.0);
    check_near(p.id_w, square_law_id_w(0.35, 1.0, 0.2), 1e-3, "ID/W between lengths");
    check_near(p.gds_id, 0.1 / 0.35, 1e-6, "gds/ID between lengths");
    check_near(p.cgg_w, 2.0 / 3 * 10e-15 * 0.35, 1e-6, "Cgg/W between lengths");
    p = bias_at_gmid(table, 0.5, 1.5, 0.6, 10.0);
    check_near(p.id_w, square_law_id_w(0.5, 1.5, 0.2), 1e-3, "ID/W between widths");

    // Length and width enter differently, so swapping them shows
    p = bias_at_gmid(table, 1.0, 2.0, 0.6, 8.0);
    check_near(p.id_w, square_law_id_w(1.0, 2.0, 0.25), 1e-3, "ID/W at L 1 W 2");

    // Fold-back point below the branch is never used
    p = bias_at_gmid(table, 0.5, 1.0, 0.6, 20.0);
    check_close(p.vgs, 0.4, 1e-4, "gm/ID 20 taken on the falling branch");
}

void test_square_law_width()
{
    MosTable table = square_law_table();

    // W^1.05 = ID / (k / 2L * Vov^2)
    double vov = 2 / 12.3;
    DeviceSizing device = size_device(table, 0.5, 0.6, 12.3, 10e-6);
    double expected = std::pow(10e-6 / (k_prime / (2 * 0.5) * vov * vov), 1 / (1 + width_exponent));
    check_near(device.w, expected, 3e-3, "width for 10 uA at gm/ID 12.3");
    check(device.fingers == 1, "one finger for 10 uA");
    check_near(device.gm(), 12.3 * 10e-6, 1e-9, "gm for 10 uA at gm/ID 12.3");
    check_near(device.gain(), 12.3 / 0.2, 1e-6, "gain for 10 uA");
    check_close(device.bias.vgs, vt + vov, 2e-4, "VGS for 10 uA");

    // Above 10 um, fingers are added until each is at most 10 um
    device = size_device(table, 0.5, 0.6, 10.0, 1e-3);
    int fingers = 1;
    double w = 0.0;
    for (;; ++fingers) {
        w = std::pow(1e-3 / (k_prime / (2 * 0.5) * 0.04) * std::pow(fingers, width_exponent),
                     1 / (1 + width_exponent));
        if (w / fingers <= 10.0)
            break;
    }
    check(device.fingers == fingers, "finger count for 1 mA");
    check_near(device.w, w, 1e-3, "width for 1 mA");
}

void test_square_law_refusals()
{
    MosTable table = square_law_table();

    check_throws<RangeError>([&] { bias_at_gmid(table, 0.5, 1.0, 0.6, 45.0); }, "gm/ID above the sweep", "gm/ID");
    check_throws<RangeError>([&] { bias_at_gmid(table, 0.5, 1.0, 0.6, 2.0); }, "gm/ID below the sweep", "gm/ID");
    check_throws<RangeError>([&] { bias_at_gmid(table, 0.1, 1.0, 0.6, 10.0); }, "L below the table", "L = 0.1");
    check_throws<RangeError>([&] { bias_at_gmid(table, 1.5, 1.0, 0.6, 10.0); }, "L above the table", "L = 1.5");
    check_throws<RangeError>([&] { bias_at_gmid(table, 0.5, 20.0, 0.6, 10.0); }, "W above the table", "W = 20");
    check_throws<RangeError>([&] { pick_vds(table, 0.3); }, "VDS not swept", "VDS = 0.3");
    check_throws<RangeError>([&] { size_device(table, 0.5, 0.6, 10.0, 1e-9); }, "width below the narrowest",
                             "narrower");
    check_throws<SizingError>([&] { size_device(table, 0.5, 0.6, 10.0, -1e-6); }, "negative current");
    check_close(pick_vds(table, std::nullopt), 0.6, 1e-12, "default VDS is VDD/2");
    check_close(pick_vds(table, 0.6004), 0.6, 1e-12, "VDS within 1 mV");
}

void test_switches()
{
    MosTable nmos = square_law_table();
    MosTable pmos = square_law_pmos();

    // gon = k / L * (VDD - vch - VT) = 0.6 mS/um at L 0.2, vch 0.3
    SwitchSizing single = size_switch(nmos, 0.2, 1000.0, 0.3);
    check_near(single.wn, 1.0 / (1000 * 6e-4), 1e-6, "NMOS switch width");
    check(single.wp == 0.0, "NMOS switch has no PMOS");
    check_throws<RangeError>([&] { size_switch(nmos, 0.2, 1000.0, 1.0); }, "NMOS switch off above VDD - VT",
                             "does not conduct");
    check_throws<RangeError>([&] { size_switch(nmos, 0.2, 1000.0, 1.5); }, "channel voltage above the table",
                             "channel voltage");

    // With Wp = Wn, g per um of Wn = 1 mS * (0.9 - v) + 0.5 mS * (v - 0.3), weakest at v = 0.9 with 0.3 mS
    SwitchSizing gate = size_tgate(nmos, pmos, 0.2, 1000.0, 1.0, std::nullopt);
    check_close(gate.vch, 0.9, 1e-9, "transmission gate worst channel voltage");
    check_near(gate.wn, 1.0 / (1000 * 3e-4), 1e-6, "transmission gate Wn");
    check_near(gate.wp, 1.0 / (1000 * 3e-4), 1e-6, "transmission gate Wp");

    // With Wp = 2 Wn the sum is flat at 0.6 mS from 0.3 to 0.9 V
    gate = size_tgate(nmos, pmos, 0.2, 1000.0, 2.0, std::nullopt);
    check_near(gate.wn, 1.0 / (1000 * 6e-4), 1e-6, "transmission gate Wn at Wp = 2 Wn");
    check_near(gate.wp, 2.0 / (1000 * 6e-4), 1e-6, "transmission gate Wp at Wp = 2 Wn");

    gate = size_tgate(nmos, pmos, 0.2, 1000.0, 2.0, 0.3);
    check_near(gate.wn, 1.0 / (1000 * 6e-4), 1e-6, "transmission gate at a given channel voltage");
    check_throws<SizingError>([&] { size_tgate(pmos, nmos, 0.2, 1000.0, 2.0, std::nullopt); },
                              "transmission gate with swapped tables");
}

void test_delay()
{
    InverterTable table = rc_inverter_table();

    DelayPoint p = delay_at(table, 1.5, 20e-15);
    check_near(p.tplh, 10e-12 + 5000 * 20e-15 / 1.5, 1e-9, "tplh between widths and loads");
    check_near(p.tphl, 12e-12 + 4000 * 20e-15 / 1.5, 1e-9, "tphl between widths and loads");
    check_near(p.trise, 2 * p.tplh, 1e-9, "trise between widths and loads");

    p = delay_at(table, 4.0, 0.0);
    check_near(p.tphl, 12e-12, 1e-9, "tphl on a grid corner");

    check_throws<RangeError>([&] { delay_at(table, 1.0, 200e-15); }, "load above the table", "load");
    check_throws<RangeError>([&] { delay_at(table, 0.3, 10e-15); }, "Wn below the table", "Wn");
    check_throws<RangeError>([&] { delay_at(table, 8.0, 10e-15); }, "Wn above the table", "Wn");
    check_throws<SizingError>([&] { delay_at(table, 1.0, -1e-15); }, "negative load");
}

void test_round_trip(const fs::path& scratch)
{
    MosTable table = square_law_table();
    fs::path folder = scratch / "round_trip";
    fs::create_directories(folder);
    write_mos_table(nmos_file(folder), table);
    write_inverter_table(inverter_file(folder), rc_inverter_table());

    MosTable back = read_mos_table(nmos_file(folder));
    check(back.lengths == table.lengths && back.widths == table.widths && back.vds == table.vds, "axes round trip");
    check(back.info.corner == "tt" && back.info.models == "cornerMOSlv.lib mos_tt", "header round trip");
    DeviceSizing a = size_device(table, 0.35, 0.6, 12.3, 10e-6);
    DeviceSizing b = size_device(back, 0.35, 0.6, 12.3, 10e-6);
    check_near(b.w, a.w, 1e-6, "width same after round trip");

    std::ifstream in(nmos_file(folder));
    std::string first;
    std::getline(in, first);
    check(first.find("generated by habsp_gmid") != std::string::npos && first.find("corner tt") != std::string::npos &&
              first.find("VDD 1.2 V") != std::string::npos && first.find("mos_tt") != std::string::npos,
          "header line names program, corner, VDD and models");

    InverterTable inverter = read_inverter_table(inverter_file(folder));
    check_near(delay_at(inverter, 1.5, 20e-15).tplh, 10e-12 + 5000 * 20e-15 / 1.5, 1e-6, "delay after round trip");
    check(!fs::exists(folder / "nmos.tbl.partial"), "no partial file left");

    // An invalid table is never written
    MosTable broken = table;
    broken.switches.pop_back();
    check_throws<SizingError>([&] { write_mos_table(folder / "broken.tbl", broken); }, "incomplete table not written");
    check(!fs::exists(folder / "broken.tbl"), "no file for an incomplete table");
}

void test_hand_tables()
{
    MosTable table = read_mos_table(cases / "small_nmos.tbl");
    check(table.lengths.size() == 2 && table.widths.size() == 1, "hand table axes");

    // Halfway between gm/ID 16 and 10
    BiasPoint p = bias_at_gmid(table, 0.2, 1.0, 0.6, 13.0);
    check_close(p.vgs, 0.45, 1e-12, "hand table VGS");
    check_near(p.id_w, 2.5e-6, 1e-12, "hand table ID/W");
    check_near(p.ft, 3e9, 1e-12, "hand table fT");

    // Halfway between L 0.2 and 0.8 on a log scale gives the geometric mean
    p = bias_at_gmid(table, 0.4, 1.0, 0.6, 13.0);
    check_near(p.id_w, 1.25e-6, 1e-9, "hand table ID/W between lengths");
    check_near(p.gds_id, 0.5, 1e-9, "hand table gds/ID between lengths");

    // gm/ID 18 also appears below the peak (VGS 0.2), but the branch answer is 0.35 V
    p = bias_at_gmid(table, 0.2, 1.0, 0.6, 18.0);
    check_close(p.vgs, 0.35, 1e-12, "hand table skips the fold-back");
    check_throws<RangeError>([&] { bias_at_gmid(table, 0.2, 1.0, 0.6, 21.0); }, "hand table gm/ID above peak");
    check_throws<RangeError>([&] { bias_at_gmid(table, 0.2, 2.0, 0.6, 13.0); }, "hand table single width", "W = 2");

    // 10 uA at 2.5 uA/um needs 4 um, so four 1 um fingers
    DeviceSizing device = size_device(table, 0.2, 0.6, 13.0, 10e-6);
    check_near(device.w, 4.0, 1e-9, "hand table width");
    check(device.fingers == 4, "hand table fingers");
    check_throws<RangeError>([&] { size_device(table, 0.2, 0.6, 13.0, 1e-6); }, "hand table narrow width");

    // 0.5 mS/um at vch 0.6 and 1 kOhm needs 2 um
    SwitchSizing sw = size_switch(table, 0.2, 1000.0, 0.6);
    check_near(sw.wn, 2.0, 1e-9, "hand table switch width");
    check(sw.fingers_n == 2, "hand table switch fingers");

    InverterTable inverter = read_inverter_table(cases / "small_inverter.tbl");
    DelayPoint d = delay_at(inverter, 1.5, 4e-15);
    check_near(d.tplh, 10e-12 + 5e-12 * 4 / 1.5, 1e-9, "hand inverter tplh");
    check_near(d.trise, 2 * (10e-12 + 5e-12 * 4 / 1.5), 1e-9, "hand inverter trise");
}

void test_bad_files()
{
    struct Case {
        const char* file;
        const char* fragment;
    };
    const Case mos_cases[] = {
        {"truncated.tbl", "no end line"},
        {"short_row.tbl", "row has 11 values"},
        {"bad_number.tbl", "not a number"},
        {"nan_value.tbl", "not a number"},
        {"wrong_columns.tbl", "must have columns"},
        {"missing_key.tbl", "missing key 'corner'"},
        {"bad_format.tbl", "unknown format"},
        {"wrong_kind.tbl", "expected 'mos'"},
        {"incomplete_grid.tbl", "every width"},
        {"vgs_order.tbl", "VGS must be ascending"},
        {"empty.tbl", "empty"},
        {"no_such_table.tbl", "cannot open"},
    };
    for (const Case& c : mos_cases) {
        fs::path path = cases / c.file;
        check_throws<SizingError>([&] { read_mos_table(path); }, std::string("bad table ") + c.file, c.fragment);
    }
    check_throws<SizingError>([&] { read_mos_table(cases / "short_row.tbl"); }, "error names the file and line",
                              "short_row.tbl:");
    check_throws<SizingError>([&] { read_inverter_table(cases / "inverter_gap.tbl"); }, "inverter grid gap",
                              "grid");
    check_throws<SizingError>([&] { read_inverter_table(cases / "small_nmos.tbl"); }, "device table as inverter",
                              "expected 'inverter'");

    // A garbled table is a file error, never a refused query
    try {
        read_mos_table(cases / "bad_number.tbl");
        check(false, "garbled table is not a range error");
    } catch (const RangeError&) {
        check(false, "garbled table is not a range error");
    } catch (const SizingError&) {
        check(true, "garbled table is not a range error");
    }
}

void test_ngspice_output()
{
    WaveData data = read_wrdata(cases / "wrdata_dc.txt", 3);
    check(data.rows.size() == 3, "wrdata rows");
    check_near(data.rows[2][2], 2.80585129e-05, 1e-9, "wrdata value");
    check(data.names[1] == "@n.xm0.nsg13_lv_nmos[ids]", "wrdata names");
    check_throws<SizingError>([&] { read_wrdata(cases / "wrdata_short.txt", 3); }, "wrdata short row", "row has 2");
    check_throws<SizingError>([&] { read_wrdata(cases / "wrdata_dc.txt", 4); }, "wrdata column count", "columns");
    check_throws<SizingError>([&] { read_wrdata(cases / "no_such_file.txt", 3); }, "wrdata missing file");
    require_varying(data, 1, cases / "wrdata_dc.txt");
    check(true, "swept op variable accepted");
    check_throws<SizingError>([&] { require_varying(read_wrdata(cases / "wrdata_unsaved.txt", 3), 1, "unsaved"); },
                              "unsaved op variable refused", "does not change");

    auto read = [](const fs::path& path) {
        std::ifstream in(path);
        std::ostringstream text;
        text << in.rdbuf();
        return text.str();
    };
    check(log_errors(read(cases / "ngspice_clean.log")).empty(), "clean log has no errors");
    check(log_errors(read(cases / "ngspice_missing_osdi.log")).size() == 2, "missing OSDI library caught");
    check(log_errors(read(cases / "ngspice_timestep.log")).size() == 2, "timestep failure caught");
    check(log_errors(read(cases / "ngspice_syntax.log")).size() == 2, "netlist error caught");
}

void test_waveforms()
{
    // Linear edges: input falls 0.30 to 0.35 ns, output rises 0.40 to 0.50 ns,
    // input rises 4.30 to 4.35 ns, output falls 4.45 to 4.65 ns
    SweepPlan plan;
    plan.first_edge = 0.2e-9;
    plan.half_period = 4e-9;
    const double vdd = 1.2;

    auto ramp = [](double t, double start, double stop, double from, double to) {
        if (t <= start)
            return from;
        if (t >= stop)
            return to;
        return from + (to - from) * (t - start) / (stop - start);
    };

    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> output;
    for (int n = 0; n <= 8200; ++n) {
        double t = n * 1e-12;
        time.push_back(t);
        input.push_back(t < 4e-9 ? ramp(t, 0.30e-9, 0.35e-9, vdd, 0) : ramp(t, 4.30e-9, 4.35e-9, 0, vdd));
        output.push_back(t < 4e-9 ? ramp(t, 0.40e-9, 0.50e-9, 0, vdd) : ramp(t, 4.45e-9, 4.65e-9, vdd, 0));
    }

    DelayPoint p = measure_inverter(time, input, output, vdd, plan);
    check_near(p.tplh, 125e-12, 1e-6, "measured tplh");
    check_near(p.tphl, 225e-12, 1e-6, "measured tphl");
    check_near(p.trise, 80e-12, 1e-6, "measured trise");
    check_near(p.tfall, 160e-12, 1e-6, "measured tfall");

    check_near(crossing_time(time, output, 0.6, true, 0.0), 0.45e-9, 1e-6, "crossing time");
    check_throws<SizingError>([&] { crossing_time(time, output, 1.5, true, 0.0); }, "no crossing", "no rising");

    // Output still rising when the second edge comes
    std::vector<double> slow = output;
    for (std::size_t n = 0; n < time.size(); ++n)
        if (time[n] < 4.45e-9)
            slow[n] = ramp(time[n], 0.40e-9, 5.0e-9, 0, vdd);
    check_throws<SizingError>([&] { measure_inverter(time, input, slow, vdd, plan); }, "unsettled output",
                              "settle");
}

void test_decks()
{
    const Corner& ss = corner_by_name("ss");
    check_close(ss.vdd, 1.14, 1e-12, "ss VDD");
    check_close(ss.temperature, 125, 1e-12, "ss temperature");
    check_close(corner_by_name("ff").temperature, -40, 1e-12, "ff temperature");
    check_throws<SizingError>([] { corner_by_name("sf"); }, "unknown corner", "unknown corner");

    SweepPlan plan;
    fs::path library = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib";
    std::string deck = gmid_deck(ss, plan, true, library);
    check(deck.find(".lib " + library.string() + " mos_ss") != std::string::npos, "deck loads the ss section");
    check(deck.find(".temp 125") != std::string::npos, "deck sets 125 C");
    check(deck.find("vdd vdd 0 1.14") != std::string::npos, "PMOS deck supply");
    check(deck.find("set num_threads=1") != std::string::npos, "deck runs one thread");
    check(deck.find("save @n.xm0.nsg13_lv_pmos[ids]") < deck.find("\ndc "), "op variables saved before the sweep");
    check(deck.find("alter vd dc = 0.57") != std::string::npos, "deck sweeps VDD/2");

    std::string inverter = inverter_deck(corner_by_name("tt"), plan, library);
    check(inverter.find("xtp0 y0 a0 vdd vdd sg13_lv_pmos w=1u l=0.13u") != std::string::npos,
          "inverter PMOS is twice the NMOS");
    check(inverter.find("cl6 y6 0 1e-13") != std::string::npos, "largest load on the first width");

    Simulator simulator;
    simulator.pdk_root = "/nonexistent/nokit";
    check_throws<SizingError>([&] { simulator.check(); }, "missing kit refused", "kit file not found");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    fs::path scratch = scratch_folder();

    const std::vector<std::pair<const char*, std::function<void()>>> groups = {
        {"units", test_units},
        {"square-law lookup", test_square_law_lookup},
        {"square-law width", test_square_law_width},
        {"square-law refusals", test_square_law_refusals},
        {"switches", test_switches},
        {"delay", test_delay},
        {"round trip", [&] { test_round_trip(scratch); }},
        {"hand tables", test_hand_tables},
        {"bad files", test_bad_files},
        {"ngspice output", test_ngspice_output},
        {"waveforms", test_waveforms},
        {"decks", test_decks},
    };

    // An exception escaping a group counts as one failure of that group
    for (const auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            std::printf("FAIL %s: %s\n", group.first, error.what());
            ++failed;
        }
    }

    fs::remove_all(scratch);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
