#include "table.hpp"

#include "errors.hpp"
#include "units.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace sizing {

namespace {

const char* const format_tag = "habsp-gmid 1";

const std::vector<std::string> gmid_columns = {
    "l", "w", "vds", "vgs", "vth", "vdsat", "id_w", "gm_id", "gds_id", "ft", "cgg_w", "cdd_w"};
const char* const gmid_units = "um um V V V V A/um S/A S/A Hz F/um F/um";

const std::vector<std::string> switch_columns = {"l", "w", "vch", "gon_w", "cgg_w"};
const char* const switch_units = "um um V S/um F/um";

const std::vector<std::string> delay_columns = {"wn", "load", "tplh", "tphl", "trise", "tfall"};
const char* const delay_units = "um F s s s s";

bool same(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

// Generic layout of a table file

struct Section {
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;
};

struct Document {
    std::string path;
    std::map<std::string, std::string> keys;
    std::map<std::string, Section> sections;
    bool complete = false;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    std::ostringstream out;
    out << path;
    if (line > 0)
        out << ":" << line;
    out << ": " << message;
    throw SizingError(out.str());
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

Document parse_document(const std::filesystem::path& path)
{
    Document document;
    document.path = path.string();

    std::ifstream in(path);
    if (!in)
        fail(document.path, 0, "cannot open table file");

    std::string line;
    int number = 0;
    Section* section = nullptr;
    bool expect_columns = false;

    while (std::getline(in, line)) {
        ++number;
        line.erase(line.find_last_not_of(" \t\r") + 1);

        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;

        if (document.complete)
            fail(document.path, number, "text after the end line");

        std::vector<std::string> words = split_words(line);
        if (words.size() == 1 && words[0] == "end") {
            document.complete = true;
            continue;
        }

        // Section start
        if (line[first] == '[') {
            std::size_t close = line.find(']', first);
            if (close == std::string::npos)
                fail(document.path, number, "unterminated section name");
            std::string name = line.substr(first + 1, close - first - 1);
            if (document.sections.count(name))
                fail(document.path, number, "section [" + name + "] appears twice");
            section = &document.sections[name];
            expect_columns = true;
            continue;
        }

        // Key and value
        if (!section) {
            if (words.size() < 2)
                fail(document.path, number, "key '" + words[0] + "' has no value");
            if (document.keys.count(words[0]))
                fail(document.path, number, "key '" + words[0] + "' appears twice");
            std::size_t value_start = line.find_first_not_of(" \t", line.find(words[0]) + words[0].size());
            document.keys[words[0]] = line.substr(value_start);
            continue;
        }

        // Column names, then data rows
        if (expect_columns) {
            section->columns = words;
            expect_columns = false;
            continue;
        }

        if (words.size() != section->columns.size()) {
            std::ostringstream message;
            message << "row has " << words.size() << " values, expected " << section->columns.size();
            fail(document.path, number, message.str());
        }

        std::vector<double> row;
        for (const std::string& word : words) {
            double value = 0.0;
            if (!parse_number(word, value))
                fail(document.path, number, "not a number: '" + word + "'");
            row.push_back(value);
        }
        section->rows.push_back(row);
    }

    if (number == 0)
        fail(document.path, 0, "table file is empty");
    if (!document.complete)
        fail(document.path, number, "table file is truncated (no end line)");

    return document;
}

const std::string& require_key(const Document& document, const std::string& key)
{
    auto found = document.keys.find(key);
    if (found == document.keys.end())
        fail(document.path, 0, "missing key '" + key + "'");
    return found->second;
}

double require_number(const Document& document, const std::string& key)
{
    double value = 0.0;
    if (!parse_number(require_key(document, key), value))
        fail(document.path, 0, "key '" + key + "' is not a number");
    return value;
}

const Section& require_section(const Document& document, const std::string& name,
                               const std::vector<std::string>& columns)
{
    auto found = document.sections.find(name);
    if (found == document.sections.end())
        fail(document.path, 0, "missing section [" + name + "]");

    const Section& section = found->second;
    if (section.columns != columns) {
        std::string expected;
        for (const std::string& column : columns)
            expected += (expected.empty() ? "" : " ") + column;
        fail(document.path, 0, "section [" + name + "] must have columns: " + expected);
    }
    if (section.rows.empty())
        fail(document.path, 0, "section [" + name + "] has no rows");
    return section;
}

void check_header(const Document& document, const std::string& kind)
{
    if (require_key(document, "format") != format_tag)
        fail(document.path, 0, "unknown format (expected '" + std::string(format_tag) + "')");
    if (require_key(document, "kind") != kind)
        fail(document.path, 0, "table kind is '" + require_key(document, "kind") + "', expected '" + kind + "'");
}

TableInfo read_info(const Document& document)
{
    TableInfo info;
    info.device = require_key(document, "device");
    info.corner = require_key(document, "corner");
    info.vdd = require_number(document, "vdd");
    info.temperature = require_number(document, "temperature");
    info.models = require_key(document, "models");
    info.simulator = require_key(document, "simulator");
    return info;
}

// Writing

std::string header_line(const TableInfo& info, const std::string& what)
{
    std::ostringstream out;
    out << "# " << what << " generated by habsp_gmid build: corner " << info.corner << ", VDD "
        << format_number(info.vdd) << " V, " << format_number(info.temperature) << " C, models "
        << info.models << ", " << info.simulator;
    return out.str();
}

void write_info(std::ostream& out, const TableInfo& info, const std::string& kind)
{
    out << "format " << format_tag << "\n";
    out << "kind " << kind << "\n";
    out << "device " << info.device << "\n";
    out << "corner " << info.corner << "\n";
    out << "vdd " << format_number(info.vdd) << "\n";
    out << "temperature " << format_number(info.temperature) << "\n";
    out << "models " << info.models << "\n";
    out << "simulator " << info.simulator << "\n";
}

void write_columns(std::ostream& out, const std::string& name, const std::vector<std::string>& columns,
                   const char* units)
{
    out << "\n[" << name << "]\n";
    for (std::size_t i = 0; i < columns.size(); ++i)
        out << (i ? " " : "") << columns[i];
    out << "\n# " << units << "\n";
}

void write_row(std::ostream& out, const std::vector<double>& values)
{
    for (std::size_t i = 0; i < values.size(); ++i)
        out << (i ? " " : "") << format_number(values[i]);
    out << "\n";
}

void write_atomically(const std::filesystem::path& path, const std::string& text)
{
    std::filesystem::path temporary = path;
    temporary += ".partial";
    {
        std::ofstream out(temporary, std::ios::trunc);
        if (!out)
            throw SizingError("cannot write " + temporary.string());
        out << text;
        out.flush();
        if (!out)
            throw SizingError("write failed: " + temporary.string());
    }

    std::error_code error;
    std::filesystem::rename(temporary, path, error);
    if (error)
        throw SizingError("cannot rename " + temporary.string() + " to " + path.string() + ": " + error.message());
}

void check_info(const TableInfo& info, const std::string& where)
{
    if (info.corner.empty() || info.models.empty() || info.simulator.empty())
        throw SizingError(where + ": corner, models and simulator must be set");
    if (!(info.vdd > 0.0))
        throw SizingError(where + ": VDD must be positive");
}

void check_axis(const std::vector<double>& axis, const std::string& what)
{
    if (axis.empty())
        throw SizingError(what + " are missing");
    for (std::size_t i = 0; i < axis.size(); ++i)
        if (!(axis[i] > 0.0) || (i > 0 && !(axis[i] > axis[i - 1])))
            throw SizingError(what + " must be positive and ascending");
}

// Distinct values of one key in order of first appearance
template <typename Curve, typename Key>
std::vector<double> distinct(const std::vector<Curve>& curves, Key key)
{
    std::vector<double> values;
    for (const Curve& curve : curves) {
        double value = key(curve);
        if (std::none_of(values.begin(), values.end(), [value](double v) { return same(v, value); }))
            values.push_back(value);
    }
    return values;
}

}  // namespace

// Table members

bool MosTable::is_pmos() const
{
    return info.device == "sg13_lv_pmos";
}

const GmidCurve& MosTable::curve(std::size_t length, std::size_t width, std::size_t vds_index) const
{
    return gmid.at((length * widths.size() + width) * vds.size() + vds_index);
}

const SwitchCurve& MosTable::switch_curve(std::size_t length, std::size_t width) const
{
    return switches.at(length * widths.size() + width);
}

const DelayPoint& InverterTable::at(std::size_t width_index, std::size_t load_index) const
{
    return grid.at(width_index * loads.size() + load_index);
}

std::filesystem::path nmos_file(const std::filesystem::path& folder)
{
    return folder / "nmos.tbl";
}

std::filesystem::path pmos_file(const std::filesystem::path& folder)
{
    return folder / "pmos.tbl";
}

std::filesystem::path inverter_file(const std::filesystem::path& folder)
{
    return folder / "inverter.tbl";
}

// Validation

void validate(const MosTable& table)
{
    const std::string where = table.info.device.empty() ? "table" : table.info.device + " table";
    check_info(table.info, where);
    if (table.info.device != "sg13_lv_nmos" && table.info.device != "sg13_lv_pmos")
        throw SizingError(where + ": unknown device '" + table.info.device + "'");

    check_axis(table.lengths, where + ": lengths");
    check_axis(table.widths, where + ": widths");
    check_axis(table.vds, where + ": VDS values");

    const std::size_t grid = table.lengths.size() * table.widths.size();
    if (table.gmid.size() != grid * table.vds.size() || table.switches.size() != grid)
        throw SizingError(where + ": every length must be swept at every width and VDS");

    for (std::size_t i = 0; i < table.lengths.size(); ++i) {
        for (std::size_t j = 0; j < table.widths.size(); ++j) {
            for (std::size_t k = 0; k < table.vds.size(); ++k) {
                const GmidCurve& curve = table.curve(i, j, k);
                std::ostringstream name;
                name << where << ", L = " << curve.l << " um, W = " << curve.w << " um, VDS = " << curve.vds << " V";

                if (!same(curve.l, table.lengths[i]) || !same(curve.w, table.widths[j]) ||
                    !same(curve.vds, table.vds[k]))
                    throw SizingError(name.str() + ": sweeps are out of order");
                if (curve.points.size() < 3)
                    throw SizingError(name.str() + ": fewer than 3 points");
                for (std::size_t n = 0; n < curve.points.size(); ++n) {
                    const BiasPoint& p = curve.points[n];
                    if (n > 0 && !(p.vgs > curve.points[n - 1].vgs))
                        throw SizingError(name.str() + ": VGS must be ascending");
                    if (!(p.id_w > 0.0))
                        throw SizingError(name.str() + ": ID/W must be positive");
                }
            }

            const SwitchCurve& curve = table.switch_curve(i, j);
            std::ostringstream name;
            name << where << ", switch at L = " << curve.l << " um, W = " << curve.w << " um";
            if (!same(curve.l, table.lengths[i]) || !same(curve.w, table.widths[j]))
                throw SizingError(name.str() + ": sweeps are out of order");
            if (curve.points.size() < 2)
                throw SizingError(name.str() + ": fewer than 2 points");
            for (std::size_t n = 0; n < curve.points.size(); ++n) {
                if (n > 0 && !(curve.points[n].vch > curve.points[n - 1].vch))
                    throw SizingError(name.str() + ": channel voltage must be ascending");
                if (!(curve.points[n].gon_w >= 0.0))
                    throw SizingError(name.str() + ": conductance must not be negative");
            }
        }
    }
}

void validate(const InverterTable& table)
{
    check_info(table.info, "inverter table");
    if (!(table.l > 0.0) || !(table.wp_ratio > 0.0))
        throw SizingError("inverter table: L and Wp/Wn must be positive");
    if (table.widths.size() < 2 || table.loads.size() < 2)
        throw SizingError("inverter table: needs at least 2 widths and 2 loads");
    if (table.grid.size() != table.widths.size() * table.loads.size())
        throw SizingError("inverter table: the width and load grid is incomplete");

    for (std::size_t i = 1; i < table.widths.size(); ++i)
        if (!(table.widths[i] > table.widths[i - 1]) || !(table.widths[0] > 0.0))
            throw SizingError("inverter table: widths must be positive and ascending");
    for (std::size_t i = 1; i < table.loads.size(); ++i)
        if (!(table.loads[i] > table.loads[i - 1]) || table.loads[0] < 0.0)
            throw SizingError("inverter table: loads must be ascending and not negative");

    for (std::size_t w = 0; w < table.widths.size(); ++w) {
        for (std::size_t c = 0; c < table.loads.size(); ++c) {
            const DelayPoint& p = table.at(w, c);
            if (!same(p.wn, table.widths[w]) || !same(p.load, table.loads[c]))
                throw SizingError("inverter table: the width and load grid is out of order");
            if (!(p.tplh > 0.0) || !(p.tphl > 0.0) || !(p.trise > 0.0) || !(p.tfall > 0.0))
                throw SizingError("inverter table: delays must be positive");
        }
    }
}

// Reading

MosTable read_mos_table(const std::filesystem::path& path)
{
    Document document = parse_document(path);
    check_header(document, "mos");

    MosTable table;
    table.info = read_info(document);

    const Section& gmid = require_section(document, "gmid", gmid_columns);
    for (const std::vector<double>& row : gmid.rows) {
        if (table.gmid.empty() || !same(table.gmid.back().l, row[0]) || !same(table.gmid.back().w, row[1]) ||
            !same(table.gmid.back().vds, row[2]))
            table.gmid.push_back(GmidCurve{row[0], row[1], row[2], {}});
        table.gmid.back().points.push_back(
            BiasPoint{row[3], row[4], row[5], row[6], row[7], row[8], row[9], row[10], row[11]});
    }

    const Section& switches = require_section(document, "switch", switch_columns);
    for (const std::vector<double>& row : switches.rows) {
        if (table.switches.empty() || !same(table.switches.back().l, row[0]) || !same(table.switches.back().w, row[1]))
            table.switches.push_back(SwitchCurve{row[0], row[1], {}});
        table.switches.back().points.push_back(SwitchPoint{row[2], row[3], row[4]});
    }

    table.lengths = distinct(table.gmid, [](const GmidCurve& c) { return c.l; });
    table.widths = distinct(table.gmid, [](const GmidCurve& c) { return c.w; });
    table.vds = distinct(table.gmid, [](const GmidCurve& c) { return c.vds; });

    try {
        validate(table);
    } catch (const SizingError& error) {
        fail(document.path, 0, error.what());
    }
    return table;
}

InverterTable read_inverter_table(const std::filesystem::path& path)
{
    Document document = parse_document(path);
    check_header(document, "inverter");

    InverterTable table;
    table.info = read_info(document);
    table.l = require_number(document, "l");
    table.wp_ratio = require_number(document, "wp_ratio");

    const Section& delay = require_section(document, "delay", delay_columns);
    for (const std::vector<double>& row : delay.rows) {
        table.grid.push_back(DelayPoint{row[0], row[1], row[2], row[3], row[4], row[5]});
        if (table.widths.empty() || !same(table.widths.back(), row[0]))
            table.widths.push_back(row[0]);
        if (table.widths.size() == 1)
            table.loads.push_back(row[1]);
    }

    try {
        validate(table);
    } catch (const SizingError& error) {
        fail(document.path, 0, error.what());
    }
    return table;
}

// Writing

void write_mos_table(const std::filesystem::path& path, const MosTable& table)
{
    validate(table);

    std::ostringstream out;
    out << header_line(table.info, table.info.device + " gm/ID and switch table") << "\n";
    write_info(out, table.info, "mos");

    write_columns(out, "gmid", gmid_columns, gmid_units);
    for (const GmidCurve& curve : table.gmid)
        for (const BiasPoint& p : curve.points)
            write_row(out, {curve.l, curve.w, curve.vds, p.vgs, p.vth, p.vdsat, p.id_w, p.gm_id, p.gds_id, p.ft,
                            p.cgg_w, p.cdd_w});

    write_columns(out, "switch", switch_columns, switch_units);
    for (const SwitchCurve& curve : table.switches)
        for (const SwitchPoint& p : curve.points)
            write_row(out, {curve.l, curve.w, p.vch, p.gon_w, p.cgg_w});
    out << "end\n";

    write_atomically(path, out.str());
}

void write_inverter_table(const std::filesystem::path& path, const InverterTable& table)
{
    validate(table);

    std::ostringstream out;
    out << header_line(table.info, "inverter delay table") << "\n";
    write_info(out, table.info, "inverter");
    out << "l " << format_number(table.l) << "\n";
    out << "wp_ratio " << format_number(table.wp_ratio) << "\n";

    write_columns(out, "delay", delay_columns, delay_units);
    for (const DelayPoint& p : table.grid)
        write_row(out, {p.wn, p.load, p.tplh, p.tphl, p.trise, p.tfall});
    out << "end\n";

    write_atomically(path, out.str());
}

}  // namespace sizing
