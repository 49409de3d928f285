// cell spec reader and PDN expression parser
#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "hd_template.hpp"

namespace ibkeep {

// A refusal names the file, the line and the reason, as "FILE:LINE: REASON".
class SpecError : public std::runtime_error {
public:
    SpecError(const std::string& file, int line, const std::string& reason);
    std::string file;
    int line;
    std::string reason;
};

struct Expression {
    enum class Kind { pin, series, parallel };
    Kind kind = Kind::pin;
    std::string pin;
    std::vector<std::unique_ptr<Expression>> terms;
};

// Parses "A0 | (A1 & A2)" from text[start] on; pins in order of first use go to pins.
// Throws std::invalid_argument with the column of the fault, counted from 1 at text[0].
std::unique_ptr<Expression> parse_expression(const std::string& text, std::vector<std::string>& pins,
                                             std::size_t start = 0);
std::string expression_text(const Expression& expression);

enum class Keeper { conventional, modified, stacked, sleep };

struct Size {
    Coord width = 0;
    Coord length = hd::gate_length;
};

struct Spec {
    std::string file;
    std::string cell;
    std::string function;
    std::unique_ptr<Expression> pdn;
    std::vector<std::string> pins;
    Keeper keeper = Keeper::conventional;
    Size pdn_size;
    std::map<std::string, Size> pin_sizes;
    Size foot;
    Size precharge;
    std::vector<Size> keeper_sizes;
    Size inverter_pfet;
    Size inverter_nfet;
    Size sleep;
};

Spec read_spec(const std::string& path);
Spec parse_spec(const std::string& text, const std::string& file);

// "0.42" -> 420 nm; throws std::invalid_argument for anything that is not a plain length in um
Coord parse_um(const std::string& text);
std::string format_um(Coord nm);

// Finger widths for a device of total width, or empty when no split gives legal fingers.
// finger_count gives their number without building the list, and 0 for no legal split.
std::vector<Coord> split_fingers(Device device, Coord width, Coord length);
Coord finger_count(Device device, Coord width, Coord length);
bool legal_finger(Device device, Coord width, Coord length);

const char* keeper_name(Keeper keeper);

// Names of cells and pins: what is wrong with the name ("must begin with a letter"), or empty.
// Reserved names are compared without regard to case.
std::string name_fault(const std::string& name);
bool reserved_name(const std::string& name);

// Lines split at \n, \r\n and \r alike.
std::vector<std::string> split_lines(const std::string& text);

}  // namespace ibkeep
