#pragma once

#include <string>

namespace ns::fit {

// ngspice prints $& values with six significant digits. This is half a unit in
// the sixth digit, with a little room for the decimal conversion itself.
constexpr double printed_rounding = 5.000001e-6;

// A number as error messages give it, to nine significant digits.
std::string message_number(double value);

}  // namespace ns::fit
