#include "ngspice.hpp"

#include "errors.hpp"
#include "units.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace sizing {

namespace {

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

Simulator Simulator::from_environment(const std::string& pdk_root)
{
    Simulator simulator;
    if (!pdk_root.empty()) {
        simulator.pdk_root = pdk_root;
    } else {
        const char* value = std::getenv("PDK_ROOT");
        if (!value || !*value)
            throw SizingError("PDK_ROOT is not set (or pass --pdk-root)");
        simulator.pdk_root = value;
    }
    return simulator;
}

std::filesystem::path Simulator::kit() const
{
    return pdk_root / "ihp-sg13g2";
}

std::filesystem::path Simulator::mos_library() const
{
    return kit() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib";
}

std::filesystem::path Simulator::spiceinit() const
{
    return kit() / "libs.tech" / "ngspice" / ".spiceinit";
}

void Simulator::check() const
{
    for (const std::filesystem::path& path : {mos_library(), spiceinit()})
        if (!std::filesystem::is_regular_file(path))
            throw SizingError("kit file not found: " + path.string());
}

std::string Simulator::version(const std::filesystem::path& folder) const
{
    std::filesystem::path log = folder / "version.log";
    std::string line = shell_quote(command) + " -v > " + shell_quote(log.string()) + " 2>&1";
    if (std::system(line.c_str()) != 0)
        throw SizingError("cannot run '" + command + " -v' (is ngspice on PATH?)");

    std::string text = read_text(log);
    std::size_t at = text.find("ngspice-");
    if (at == std::string::npos)
        return "ngspice";
    std::size_t end = at;
    while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])))
        ++end;
    return text.substr(at, end - at);
}

void Simulator::run(const std::filesystem::path& folder, const std::string& name, const std::string& deck) const
{
    std::filesystem::create_directories(folder);
    std::filesystem::copy_file(spiceinit(), folder / ".spiceinit",
                               std::filesystem::copy_options::overwrite_existing);

    std::filesystem::path deck_path = folder / (name + ".sp");
    std::filesystem::path log_path = folder / (name + ".log");
    {
        std::ofstream out(deck_path, std::ios::trunc);
        out << deck;
        if (!out)
            throw SizingError("cannot write " + deck_path.string());
    }
    std::filesystem::remove(log_path);

    // The kit's .spiceinit finds the OSDI models through PDK_ROOT and PDK
    std::string line = "cd " + shell_quote(folder.string()) + " && PDK=ihp-sg13g2 PDK_ROOT=" +
                       shell_quote(pdk_root.string()) + " " + shell_quote(command) + " -b " +
                       shell_quote(name + ".sp") + " > " + shell_quote(name + ".log") + " 2>&1";
    int status = std::system(line.c_str());

    std::string log = read_text(log_path);
    std::vector<std::string> errors = log_errors(log);
    if (status != 0 || !errors.empty()) {
        std::ostringstream message;
        message << "ngspice failed on " << deck_path.string();
        if (status != 0)
            message << " (non-zero exit)";
        message << ", see " << log_path.string();
        for (std::size_t i = 0; i < errors.size() && i < 5; ++i)
            message << "\n  " << errors[i];
        throw SizingError(message.str());
    }
}

std::vector<std::string> log_errors(const std::string& log)
{
    static const char* const patterns[] = {
        "error", "abort", "timestep too small", "singular", "fatal", "couldn't", "could not",
        "cannot", "not found", "no such", "unknown", "no matching",
    };

    std::vector<std::string> errors;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        std::string text = lower(line);
        for (const char* pattern : patterns) {
            if (text.find(pattern) != std::string::npos) {
                errors.push_back(line);
                break;
            }
        }
    }
    return errors;
}

std::vector<double> WaveData::column(std::size_t index) const
{
    std::vector<double> values;
    values.reserve(rows.size());
    for (const std::vector<double>& row : rows)
        values.push_back(row.at(index));
    return values;
}

WaveData read_wrdata(const std::filesystem::path& path, std::size_t expected_columns)
{
    std::ifstream in(path);
    if (!in)
        throw SizingError("ngspice wrote no data file " + path.string());

    WaveData data;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        if (fields.empty())
            continue;

        if (data.names.empty()) {
            data.names = fields;
            if (data.names.size() != expected_columns) {
                std::ostringstream message;
                message << path.string() << ": " << data.names.size() << " columns, expected " << expected_columns;
                throw SizingError(message.str());
            }
            continue;
        }

        if (fields.size() != expected_columns) {
            std::ostringstream message;
            message << path.string() << ":" << number << ": row has " << fields.size() << " values, expected "
                    << expected_columns;
            throw SizingError(message.str());
        }

        std::vector<double> row;
        for (const std::string& field : fields) {
            double value = 0.0;
            if (!parse_number(field, value))
                throw SizingError(path.string() + ":" + std::to_string(number) + ": not a number: '" + field + "'");
            row.push_back(value);
        }
        data.rows.push_back(row);
    }

    if (data.rows.empty())
        throw SizingError(path.string() + ": no data rows");
    return data;
}

void require_varying(const WaveData& data, std::size_t column, const std::filesystem::path& path)
{
    for (const std::vector<double>& row : data.rows)
        if (row.at(column) != data.rows.front().at(column))
            return;
    throw SizingError(path.string() + ": column " + data.names.at(column) + " does not change along the sweep");
}

}  // namespace sizing
