// ---------------------------------------------------------------------------
// cell_report.h  Markdown reports of characterisation runs
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "characterise/cell.h"
#include "liberty/liberty.h"

namespace nodelle {

// build/cells/CELL/report.md: delay tables, the SCE comparison and history
// spreads as the constraints report gives them, constraint tables point by
// point with both criteria, the state and history that set each value, the
// transients and the kit's value, and pin capacitance
std::string cell_report(const CellResult& result, const liberty::Group* kit, const std::string& command,
                        const std::string& commit);

}  // namespace nodelle
