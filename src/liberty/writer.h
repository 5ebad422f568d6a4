// ---------------------------------------------------------------------------
// writer.h  Liberty groups from characterisation results
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "characterise/cell.h"
#include "corner/corner.h"
#include "liberty/liberty.h"

namespace nodelle {

// A whole library holding one cell; arcs that did not pass refinement are left out
liberty::Group cell_library(const Corner& corner, const CellResult& cell, const std::string& library_name);

// The comment that opens every written file
std::string generated_banner(const std::string& command, const std::string& commit);

}  // namespace nodelle
