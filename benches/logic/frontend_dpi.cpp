// DPI glue between the testbench and the model's front end
#include "frontend_dpi.h"

#include <string>

#include "frontend.h"

namespace {

jfe_link* current_link = nullptr;
std::string failure;

}  // namespace

void frontend_attach(jfe_link* link) {
    current_link = link;
    failure.clear();
}

const std::string& frontend_failure() {
    return failure;
}

// Called by tb_logic on every falling edge of clk250 while the loop is closed
extern "C" int fe_cycle(int dg, int dm, int eg, int em, int* den, int* don, int* een, int* eon) {
    *den = *don = *een = *eon = 0;
    if (current_link == nullptr) {
        if (failure.empty()) failure = "no front end attached";
        return -1;
    }
    if (jfe_cycle(current_link, dg, dm, eg, em, den, don, een, eon) != 0) {
        if (failure.empty()) failure = jfe_last_error();
        return -1;
    }
    return 0;
}
