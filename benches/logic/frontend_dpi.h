// DPI glue between the testbench and the model's front end
#pragma once

#include <string>

#include "frontend.h"

// Link the next fe_cycle calls go to, and the first error they met
void frontend_attach(jfe_link* link);
const std::string& frontend_failure();
