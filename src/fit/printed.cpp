#include "fit/printed.hpp"

#include <cstdio>

namespace ns::fit {

std::string message_number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

}  // namespace ns::fit
