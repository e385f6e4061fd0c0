// Self-checking cases of the logic around the loop model
#pragma once

#include <map>
#include <string>

namespace sawquell {

int run_logic_bench(const std::map<std::string, std::string>& options);

}  // namespace sawquell
