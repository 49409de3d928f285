// a small cell that draws in a fraction of a second
#pragma once

inline const char* or2_spec = R"(cell dom_or2_unit
function A0 | A1
keeper conventional
size pdn 0.42
size foot 0.84
size precharge 0.42
size keeper 0.42
size inverter 1.00 0.42
)";
