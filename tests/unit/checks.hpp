// Pass and fail counts of a unit test program
#pragma once

#include <cmath>
#include <iostream>
#include <string>

inline int passed = 0;
inline int failed = 0;

inline void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << "\n";
    }
}

inline void near(double value, double expected, double tolerance, const std::string& name)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok)
        std::cout << "  " << name << ": got " << value << ", expected " << expected << "\n";
    check(ok, name);
}
