#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

namespace {

std::string value_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

struct Entry {
    std::vector<std::string> tokens;
    int line = 0;
    bool used = false;
};

class Reader {
public:
    Reader(const std::string& text, const std::string& source) : source_(source)
    {
        std::istringstream in(text);
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            const size_t hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            if (line.find_first_not_of(" \t\r") == std::string::npos)
                continue;

            const size_t equals = line.find('=');
            if (equals == std::string::npos)
                fail(number, "expected 'name = value'");
            const std::string key = trim(line.substr(0, equals));
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                fail(number, "bad key '" + key + "'");

            std::istringstream values(line.substr(equals + 1));
            Entry entry;
            entry.line = number;
            std::string token;
            while (values >> token)
                entry.tokens.push_back(token);
            if (entry.tokens.empty())
                fail(number, "'" + key + "' has no value");

            auto [found, added] = entries_.emplace(key, entry);
            if (!added)
                fail(number, "'" + key + "' given twice (first on line " +
                                 std::to_string(found->second.line) + ")");
        }
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    std::string word(const std::string& key)
    {
        Entry& entry = take(key);
        if (entry.tokens.size() != 1)
            fail(entry.line, "'" + key + "' needs one word");
        return entry.tokens[0];
    }

    double number(const std::string& key) { return list(key, 1)[0]; }

    // expected 0 takes any length of at least one
    std::vector<double> list(const std::string& key, size_t expected)
    {
        Entry& entry = take(key);
        if (expected != 0 && entry.tokens.size() != expected)
            fail(entry.line, "'" + key + "' has " + std::to_string(entry.tokens.size()) +
                                 " values, expected " + std::to_string(expected));
        std::vector<double> values;
        for (const std::string& token : entry.tokens) {
            char* end = nullptr;
            errno = 0;
            const double value = std::strtod(token.c_str(), &end);
            if (end != token.c_str() + token.size() || errno == ERANGE || !std::isfinite(value))
                fail(entry.line, "'" + key + "': not a number: '" + token + "'");
            values.push_back(value);
        }
        return values;
    }

    double positive(const std::string& key)
    {
        const double value = number(key);
        if (!(value > 0))
            fail(line_of(key), "'" + key + "' must be positive");
        return value;
    }

    int line_of(const std::string& key) const { return entries_.at(key).line; }

    void check_all_used()
    {
        for (const auto& [key, entry] : entries_)
            if (!entry.used)
                fail(entry.line, "unknown key '" + key + "'");
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw ModelError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    [[noreturn]] void missing(const std::string& key) const
    {
        throw ModelError(source_ + ": missing key '" + key + "'");
    }

private:
    static std::string trim(const std::string& text)
    {
        const size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            return "";
        const size_t last = text.find_last_not_of(" \t\r");
        return text.substr(first, last - first + 1);
    }

    Entry& take(const std::string& key)
    {
        auto found = entries_.find(key);
        if (found == entries_.end())
            missing(key);
        found->second.used = true;
        return found->second;
    }

    std::string source_;
    std::map<std::string, Entry> entries_;
};

void check_rising(Reader& reader, const std::string& key, const std::vector<double>& values)
{
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            reader.fail(reader.line_of(key), "'" + key + "' must rise");
}

}  // namespace

void check_m(int m)
{
    if (m < first_m || m > last_m)
        throw ModelError("M must be 6 to 9, not " + std::to_string(m));
}

Params parse_params(const std::string& text, const std::string& source)
{
    Reader reader(text, source);
    Params params;
    params.source = source;

    params.corner = reader.word("corner");
    if (params.corner != "tt" && params.corner != "ss" && params.corner != "ff")
        reader.fail(reader.line_of("corner"), "corner must be tt, ss or ff");
    params.vdd_v = reader.positive("vdd_v");
    params.temp_c = reader.number("temp_c");
    params.ref_hz = reader.positive("ref_hz");

    // band table
    params.vctrl_v = reader.list("vctrl_v", 0);
    if (params.vctrl_v.size() < 2)
        reader.fail(reader.line_of("vctrl_v"), "'vctrl_v' needs at least two points");
    check_rising(reader, "vctrl_v", params.vctrl_v);
    // a partial file names its bands and the divide ratios of its targets, both or neither
    std::array<bool, band_count> measured{};
    std::array<bool, 10> targeted{};
    if (reader.has("bands_measured") != reader.has("target_ratios"))
        throw ModelError(source + ": 'bands_measured' and 'target_ratios' come together");
    params.whole_table = !reader.has("bands_measured");
    if (params.whole_table) {
        measured.fill(true);
        for (int m = first_m; m <= last_m; ++m)
            targeted[m] = true;
    } else {
        auto whole_numbers = [&](const std::string& key, int low, int high, auto& flags) {
            for (double value : reader.list(key, 0)) {
                if (value != std::floor(value) || value < low || value > high)
                    reader.fail(reader.line_of(key), "'" + key + "' holds " + value_text(value) +
                                                         ", not a whole number from " +
                                                         std::to_string(low) + " to " +
                                                         std::to_string(high));
                if (flags[static_cast<size_t>(value)])
                    reader.fail(reader.line_of(key), "'" + key + "' names " + value_text(value) +
                                                         " twice");
                flags[static_cast<size_t>(value)] = true;
            }
        };
        whole_numbers("bands_measured", 0, band_count - 1, measured);
        whole_numbers("target_ratios", first_m, last_m, targeted);
    }
    for (int b = 0; b < band_count; ++b) {
        if (!measured[b])
            continue;
        const std::string key = "band_" + std::to_string(b) + "_hz";
        params.band_hz[b] = reader.list(key, params.vctrl_v.size());
        for (double f : params.band_hz[b])
            if (f < 0)
                reader.fail(reader.line_of(key), "'" + key + "' holds a negative frequency");
    }

    // skews of the pump charge tables
    params.pump_skew_s = reader.list("pump_skew_s", 0);
    check_rising(reader, "pump_skew_s", params.pump_skew_s);
    if (params.pump_skew_s.size() < 3 || params.pump_skew_s.front() >= 0 ||
        params.pump_skew_s.back() <= 0)
        reader.fail(reader.line_of("pump_skew_s"),
                    "'pump_skew_s' needs at least three skews on both sides of zero");

    // per divide ratio
    for (int m = first_m; m <= last_m; ++m) {
        const std::string suffix = "_m" + std::to_string(m);
        params.icp_up_a[m] = reader.positive("icp_up_a" + suffix);
        params.icp_dn_a[m] = reader.positive("icp_dn_a" + suffix);
        params.icp_aux_up_a[m] = reader.positive("icp_aux_up_a" + suffix);
        params.icp_aux_dn_a[m] = reader.positive("icp_aux_dn_a" + suffix);
        params.div_first_rise_periods[m] = reader.positive("div_first_rise_periods" + suffix);
        params.band_for_target[m] = -1;
        if (!targeted[m])
            continue;
        params.vctrl_for_target_v[m] = reader.number("vctrl_for_target_v" + suffix);
        params.pump_charge_c[m] = reader.list("pump_charge_c" + suffix, params.pump_skew_s.size());

        const std::string band_key = "band_for_target" + suffix;
        const double band = reader.number(band_key);
        if (band != std::floor(band) || band < 0 || band >= band_count)
            reader.fail(reader.line_of(band_key), "'" + band_key + "' must be a band, 0 to 15");
        if (!measured[static_cast<size_t>(band)])
            reader.fail(reader.line_of(band_key),
                        "'" + band_key + "' names a band that 'bands_measured' leaves out");
        params.band_for_target[m] = static_cast<int>(band);
    }

    // filter, PFD and divider
    params.cp_a_f = reader.positive("cp_a_f");
    params.cp_b_f = reader.positive("cp_b_f");
    params.ci_a_f = reader.positive("ci_a_f");
    params.ci_b_f = reader.positive("ci_b_f");
    params.ci_equaliser_ohm = reader.positive("ci_equaliser_ohm");
    params.vmid_v = reader.positive("vmid_v");
    params.vmid_ohm = reader.positive("vmid_ohm");
    params.pfd_td_s = reader.positive("pfd_td_s");
    params.share_guard_periods = reader.positive("share_guard_periods");
    params.lockwin_periods = reader.positive("lockwin_periods");

    // noise lists come as a group or not at all
    std::vector<std::string> noise_keys = {"noise_offset_hz"};
    for (int m = first_m; m <= last_m; ++m)
        for (const char* stem : {"ring_pn_dbc_hz_m", "v2i_pn_dbc_hz_m", "pump_noise_a2_hz_m"})
            noise_keys.push_back(stem + std::to_string(m));
    int present = 0;
    for (const std::string& key : noise_keys)
        present += reader.has(key) ? 1 : 0;
    if (present != 0 && present != static_cast<int>(noise_keys.size())) {
        for (const std::string& key : noise_keys)
            if (!reader.has(key))
                throw ModelError(source + ": noise lists are incomplete, missing key '" + key +
                                 "'");
    }
    if (present != 0) {
        params.has_noise = true;
        const std::vector<double> offsets = reader.list("noise_offset_hz", 0);
        check_rising(reader, "noise_offset_hz", offsets);
        if (offsets.front() > 10e3 || offsets.back() < 25e6)
            reader.fail(reader.line_of("noise_offset_hz"),
                        "'noise_offset_hz' must cover 10e3 to 25e6");
        for (int m = first_m; m <= last_m; ++m) {
            const std::string suffix = std::to_string(m);
            NoiseLists& lists = params.noise[m];
            lists.offset_hz = offsets;
            lists.ring_dbc_hz = reader.list("ring_pn_dbc_hz_m" + suffix, offsets.size());
            lists.v2i_dbc_hz = reader.list("v2i_pn_dbc_hz_m" + suffix, offsets.size());
            lists.pump_a2_hz = reader.list("pump_noise_a2_hz_m" + suffix, offsets.size());
            for (double value : lists.pump_a2_hz)
                if (value < 0)
                    reader.fail(reader.line_of("pump_noise_a2_hz_m" + suffix),
                                "negative noise density");
        }
    }

    reader.check_all_used();
    return params;
}

double pump_charge(const Params& params, int m, double skew)
{
    check_m(m);
    const std::vector<double>& x = params.pump_skew_s;
    const std::vector<double>& q = params.pump_charge_c[m];
    if (q.empty() || q.size() != x.size())
        throw ModelError(params.source + " holds no pump charge table for M = " + std::to_string(m));
    if (skew <= x.front())
        return q.front() + params.icp_dn_a[m] * (skew - x.front());
    if (skew >= x.back())
        return q.back() + params.icp_up_a[m] * (skew - x.back());
    size_t i = 1;
    while (x[i] < skew)
        ++i;
    return q[i - 1] + (q[i] - q[i - 1]) * (skew - x[i - 1]) / (x[i] - x[i - 1]);
}

double settled_phase(const Params& params, int m)
{
    // the charge rises with the skew, so the zero lies in one segment or past an end
    const std::vector<double>& x = params.pump_skew_s;
    double low = x.front();
    double high = x.back();
    while (pump_charge(params, m, low) > 0)
        low -= 1e-9;
    while (pump_charge(params, m, high) < 0)
        high += 1e-9;
    for (int i = 0; i < 100; ++i) {
        const double middle = 0.5 * (low + high);
        (pump_charge(params, m, middle) < 0 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

double pump_charge_gain(const Params& params, int m)
{
    const double at = settled_phase(params, m);
    const std::vector<double>& x = params.pump_skew_s;
    size_t i = 1;
    while (i + 1 < x.size() && x[i] < at)
        ++i;
    const double low = std::min(at, x[i - 1]);
    const double high = std::max(at, x[i]);
    const double gain = (pump_charge(params, m, high) - pump_charge(params, m, low)) / (high - low);
    if (!(gain > 0))
        throw ModelError(params.source + ": the pump charge does not rise with the skew at M = " +
                         std::to_string(m));
    return gain;
}

Params read_params(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError("cannot read parameter file " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_params(buffer.str(), path);
}

}  // namespace model
