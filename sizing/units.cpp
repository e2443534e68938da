#include "units.hpp"

#include "errors.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace sizing {

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;

    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double parsed = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(parsed))
        return false;

    value = parsed;
    return true;
}

double parse_value(const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double mantissa = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE || !std::isfinite(mantissa))
        throw SizingError("not a number: '" + text + "'");

    std::string suffix(end);
    for (char& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

    // SPICE reads "m" as milli, so mega must be spelt "meg"
    double scale = 1.0;
    if (suffix.empty())
        scale = 1.0;
    else if (suffix == "f")
        scale = 1e-15;
    else if (suffix == "p")
        scale = 1e-12;
    else if (suffix == "n")
        scale = 1e-9;
    else if (suffix == "u")
        scale = 1e-6;
    else if (suffix == "m")
        scale = 1e-3;
    else if (suffix == "k")
        scale = 1e3;
    else if (suffix == "meg")
        scale = 1e6;
    else if (suffix == "g")
        scale = 1e9;
    else
        throw SizingError("unknown suffix in '" + text + "' (use f p n u m k meg g)");

    return mantissa * scale;
}

std::string format_si(double value, const std::string& unit, int digits)
{
    static const struct {
        double scale;
        const char* prefix;
    } prefixes[] = {
        {1e12, "T"}, {1e9, "G"}, {1e6, "M"}, {1e3, "k"}, {1.0, ""},
        {1e-3, "m"}, {1e-6, "u"}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}, {1e-18, "a"},
    };

    char buffer[64];
    if (!std::isfinite(value) || value == 0.0) {
        std::snprintf(buffer, sizeof buffer, "%g %s", value, unit.c_str());
        return buffer;
    }

    double magnitude = std::fabs(value);
    for (const auto& p : prefixes) {
        if (magnitude >= p.scale * 0.9995) {
            std::snprintf(buffer, sizeof buffer, "%.*g %s%s", digits, value / p.scale, p.prefix, unit.c_str());
            return buffer;
        }
    }

    std::snprintf(buffer, sizeof buffer, "%.*g %s", digits, value, unit.c_str());
    return buffer;
}

std::string format_number(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

}  // namespace sizing
