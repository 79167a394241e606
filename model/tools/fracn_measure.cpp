// ------------------------------------------------------------------------------------------------
// fracn_measure: bench figures from ngspice raw and wrdata files
// ------------------------------------------------------------------------------------------------

#include <iostream>

#include "measure/measure.hpp"

int main() {
    std::cerr << "fracn_measure: no command built yet\n";
    return 1;
}
