// ---------------------------------------------------------------------------
// units.h  Liberty units in SI
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "corner/corner.h"

namespace nodelle {

// "1ns" -> 1e-9; an unknown or garbled unit is an error
double unit_scale(const std::string& text, const std::string& base);

double seconds_per_time_unit(const Corner& corner);
double farads_per_load_unit(const Corner& corner);

}  // namespace nodelle
