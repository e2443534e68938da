// Error types of the sizing library
#pragma once

#include <stdexcept>
#include <string>

namespace sizing {

// A table that cannot be read, a simulation that failed, a bad argument
class SizingError : public std::runtime_error {
public:
    explicit SizingError(const std::string& message) : std::runtime_error(message) {}
};

// A query outside what the table covers. We refuse these rather than extrapolate.
class RangeError : public SizingError {
public:
    explicit RangeError(const std::string& message) : SizingError(message) {}
};

}  // namespace sizing
