// ---------------------------------------------------------------------------
// constraint_table.h  constraint tables read in their template's order
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "characterise/table.h"
#include "liberty/liberty.h"

namespace nodelle::liberty {

// A rise_constraint or fall_constraint group read through its
// lu_table_template, as related slew (index_1) by constrained slew (index_2)
// whatever the order of the template's variables. An unknown or doubled
// template, other variables, or rows that do not fit the indices are errors.
Table constraint_table(const Group& library, const Group& table, const std::string& where);

}  // namespace nodelle::liberty
