// Number parsing and printing with SI prefixes
#pragma once

#include <string>

namespace sizing {

// Accepts plain numbers (10e-6) and SPICE-style suffixes (10u, 20f, 3meg, 1.5k)
double parse_value(const std::string& text);

// Strict parse of a plain number, as used in table files
bool parse_number(const std::string& text, double& value);

// 2.35e-5 with unit "A" gives "23.5 uA"
std::string format_si(double value, const std::string& unit, int digits = 4);

// Compact form for table files and decks
std::string format_number(double value, int digits = 7);

}  // namespace sizing
