// ---------------------------------------------------------------------------
// merge.h  merge whole Liberty libraries into one
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/liberty.h"

namespace nodelle::liberty {

// Merge whole libraries (header plus cells) into one library group named
// library_name.
//  - header statements (everything that is not a cell or lu_table_template
//    group) must be equal across the inputs; repeated statements of one name
//    (define, voltage_map, ...) are matched by their order of appearance.
//    The result keeps the first input's header order.
//  - lu_table_template groups are united by name; the same name with a
//    different content is an error. They are placed where the first input
//    had its first template (else at the end of the header).
//  - cells are concatenated in input order; a cell name seen twice is an error.
// sources names the inputs in messages (usually their file names); when it is
// empty the inputs are named "input N (library X)".
Group merge_libraries(const std::vector<Group>& libraries, const std::string& library_name,
                      const std::vector<std::string>& sources);
Group merge_libraries(const std::vector<Group>& libraries, const std::string& library_name);

}  // namespace nodelle::liberty
