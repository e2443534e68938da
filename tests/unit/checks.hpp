// Pass and fail counts of a unit test program
#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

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

// Runs every test, counting an exception as one failure, and gives the exit status
inline int run_tests(const std::vector<std::function<void()>>& tests)
{
    for (const auto& test : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL unexpected exception: " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
