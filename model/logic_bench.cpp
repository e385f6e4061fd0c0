// Logic bench cases
#include "logic_bench.hpp"

#include "params.hpp"

namespace sawquell {

int run_logic_bench(const std::map<std::string, std::string>&) { throw ModelError("the logic bench is not built yet"); }

}  // namespace sawquell
