// ---------------------------------------------------------------------------
// sha256.h  SHA-256 digest for the run cache
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace nodelle {

std::string sha256_hex(const std::string& data);

}  // namespace nodelle
