#include "spec.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

namespace ibkeep {

SpecError::SpecError(const std::string& file_, int line_, const std::string& reason_)
    : std::runtime_error(file_ + ":" + std::to_string(line_) + ": " + reason_), file(file_), line(line_), reason(reason_) {}

const char* keeper_name(Keeper keeper) {
    switch (keeper) {
    case Keeper::conventional: return "conventional";
    case Keeper::modified: return "modified";
    case Keeper::stacked: return "stacked";
    case Keeper::sleep: return "sleep";
    }
    return "?";
}

// expression parser
namespace {

class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& pins) : text_(text), pins_(pins) {}

    std::unique_ptr<Expression> parse() {
        auto result = parse_or();
        skip_space();
        if (position_ < text_.size()) {
            if (text_[position_] == ')')
                fail("unbalanced parentheses: ')' without '('");
            fail(std::string("unexpected '") + text_[position_] + "'");
        }
        return result;
    }

private:
    [[noreturn]] void fail(const std::string& reason) const {
        throw std::invalid_argument(reason + " at column " + std::to_string(position_ + 1));
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    std::unique_ptr<Expression> group(Expression::Kind kind, std::unique_ptr<Expression> first, char symbol,
                                      std::unique_ptr<Expression> (Parser::*next)()) {
        std::vector<std::unique_ptr<Expression>> terms;
        terms.push_back(std::move(first));
        for (;;) {
            skip_space();
            if (position_ >= text_.size() || text_[position_] != symbol)
                break;
            ++position_;
            terms.push_back((this->*next)());
        }
        if (terms.size() == 1)
            return std::move(terms.front());
        auto node = std::make_unique<Expression>();
        node->kind = kind;

        // flatten nested groups of the same kind, so A & (B & C) is one stack
        for (auto& term : terms) {
            if (term->kind == kind)
                for (auto& inner : term->terms)
                    node->terms.push_back(std::move(inner));
            else
                node->terms.push_back(std::move(term));
        }
        return node;
    }

    std::unique_ptr<Expression> parse_or() { return group(Expression::Kind::parallel, parse_and(), '|', &Parser::parse_and); }

    std::unique_ptr<Expression> parse_and() { return group(Expression::Kind::series, parse_atom(), '&', &Parser::parse_atom); }

    std::unique_ptr<Expression> parse_atom() {
        skip_space();
        if (position_ >= text_.size())
            fail("expression ends where a pin or '(' is needed");
        char c = text_[position_];
        if (c == '(') {
            ++position_;
            auto inner = parse_or();
            skip_space();
            if (position_ >= text_.size() || text_[position_] != ')')
                fail("unbalanced parentheses: '(' not closed");
            ++position_;
            return inner;
        }
        if (c == ')')
            fail("empty group or stray ')'");
        if (!(std::isalpha(static_cast<unsigned char>(c)) || c == '_'))
            fail(std::string("unexpected '") + c + "'");
        std::size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        auto node = std::make_unique<Expression>();
        node->pin = text_.substr(start, position_ - start);
        if (std::find(pins_.begin(), pins_.end(), node->pin) != pins_.end()) {
            position_ = start;
            fail("pin " + node->pin + " is used twice");
        }
        pins_.push_back(node->pin);
        return node;
    }

    const std::string& text_;
    std::vector<std::string>& pins_;
    std::size_t position_ = 0;
};

}  // namespace

std::unique_ptr<Expression> parse_expression(const std::string& text, std::vector<std::string>& pins) {
    return Parser(text, pins).parse();
}

std::string expression_text(const Expression& expression) {
    if (expression.kind == Expression::Kind::pin)
        return expression.pin;
    std::string joined;
    const char* symbol = expression.kind == Expression::Kind::series ? " & " : " | ";
    for (std::size_t i = 0; i < expression.terms.size(); ++i) {
        if (i)
            joined += symbol;
        const auto& term = *expression.terms[i];
        bool bracket = term.kind != Expression::Kind::pin;
        joined += bracket ? "(" + expression_text(term) + ")" : expression_text(term);
    }
    return joined;
}

// lengths
Coord parse_um(const std::string& text) {
    std::size_t dot = text.find('.');
    std::string whole = text.substr(0, dot);
    std::string fraction = dot == std::string::npos ? "" : text.substr(dot + 1);
    auto digits = [](const std::string& part) {
        return std::all_of(part.begin(), part.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    };
    if (text.empty() || !digits(whole) || !digits(fraction) || (whole.empty() && fraction.empty()) || whole.size() > 4)
        throw std::invalid_argument("'" + text + "' is not a length in um");
    while (fraction.size() > 3 && fraction.back() == '0')
        fraction.pop_back();
    if (fraction.size() > 3)
        throw std::invalid_argument(text + " um is off the 0.005 um grid");
    fraction.resize(3, '0');
    Coord nm = (whole.empty() ? 0 : std::stoll(whole)) * 1000 + std::stoll(fraction);
    if (nm % hd::manufacturing_grid)
        throw std::invalid_argument(text + " um is off the 0.005 um grid");
    return nm;
}

std::string format_um(Coord nm) {
    std::ostringstream out;
    out << nm / 1000;
    Coord fraction = nm % 1000;
    if (fraction) {
        std::string digits = std::to_string(1000 + fraction).substr(1);
        while (digits.back() == '0')
            digits.pop_back();
        out << '.' << digits;
    }
    return out.str();
}

bool legal_finger(Device device, Coord width, Coord length) {
    for (const auto& row : hd::legal_sizes)
        if (row.device == device && width >= row.width_min && width <= row.width_max && length >= row.length_min &&
            length <= row.length_max)
            return true;
    return false;
}

std::vector<Coord> split_fingers(Device device, Coord width, Coord length) {
    Coord widest = device == Device::nfet_01v8 ? hd::nfet_widest_finger : hd::pfet_widest_finger;
    Coord count = (width + widest - 1) / widest;
    Coord steps = width / hd::manufacturing_grid;
    std::vector<Coord> fingers;
    for (Coord i = 0; i < count; ++i) {
        Coord share = steps / count + (i < steps % count ? 1 : 0);
        fingers.push_back(share * hd::manufacturing_grid);
    }
    for (Coord finger : fingers)
        if (!legal_finger(device, finger, length))
            return {};
    return fingers;
}

// spec reader
namespace {

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

std::string upper(const std::string& text) {
    std::string result;
    for (char c : text)
        result += static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return result;
}

// supplies, the clock, the output and the cell's inner nodes (X, foot F, keeper K and S, stack N1...)
bool reserved_pin(const std::string& pin) {
    static const std::set<std::string> names{"CLK", "VPWR", "VGND", "VPB", "VNB", "VDD", "VSS", "GND",
                                             "Z",   "X",    "F",    "K",   "S",   "SLEEP"};
    std::string name = upper(pin);
    if (names.count(name))
        return true;
    return name.size() > 1 && name[0] == 'N' &&
           std::all_of(name.begin() + 1, name.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

bool identifier(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0]))))
        return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

}  // namespace

Spec parse_spec(const std::string& text, const std::string& file) {
    Spec spec;
    spec.file = file;
    std::map<std::string, int> seen;
    std::map<std::string, std::pair<Size, int>> pin_size_lines;
    int line_number = 0;
    std::istringstream in(text);
    bool have_pdn = false, have_foot = false, have_precharge = false, have_keeper_size = false,
         have_inverter = false, have_sleep = false;
    int keeper_line = 0, keeper_size_line = 0;
    std::vector<std::string> keeper_words;

    auto size_of = [&](const std::string& word, Device device, const std::string& role, bool may_be_long) {
        Size size;
        std::size_t slash = word.find('/');
        try {
            size.width = parse_um(word.substr(0, slash));
            if (slash != std::string::npos)
                size.length = parse_um(word.substr(slash + 1));
        } catch (const std::invalid_argument& error) {
            throw SpecError(file, line_number, role + ": " + error.what());
        }
        Coord least = hd::legal_sizes[0].width_min;
        for (const auto& row : hd::legal_sizes)
            if (row.device == device)
                least = std::min(least, row.width_min);
        if (size.width < least)
            throw SpecError(file, line_number,
                            role + ": W " + format_um(size.width) + " um is under the least W of " + format_um(least) + " um");
        if (size.length < hd::gate_length)
            throw SpecError(file, line_number, role + ": L " + format_um(size.length) + " um is under 0.15 um");
        if (size.length != hd::gate_length && !may_be_long)
            throw SpecError(file, line_number, role + ": only keepers may be longer than 0.15 um");
        if (split_fingers(device, size.width, size.length).empty())
            throw SpecError(file, line_number,
                            role + ": " + (device == Device::nfet_01v8 ? "nfet_01v8" : "pfet_01v8_hvt") + " W " +
                                format_um(size.width) + " um L " + format_um(size.length) +
                                " um splits into no fingers that the template draws and the models simulate");
        return size;
    };

    for (std::string line; std::getline(in, line);) {
        ++line_number;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto words = words_of(line);
        if (words.empty())
            continue;
        const std::string& statement = words[0];
        std::string key = statement == "size" && words.size() > 1 ? "size " + words[1] : statement;
        if (seen.count(key))
            throw SpecError(file, line_number, "'" + key + "' repeats line " + std::to_string(seen[key]));
        seen[key] = line_number;

        if (statement == "cell") {
            if (words.size() != 2 || !identifier(words[1]))
                throw SpecError(file, line_number, "cell needs one name of letters, digits and '_'");
            spec.cell = words[1];
        } else if (statement == "function") {
            std::string expression = line.substr(line.find("function") + 8);
            try {
                spec.pdn = parse_expression(expression, spec.pins);
            } catch (const std::invalid_argument& error) {
                throw SpecError(file, line_number, std::string("function: ") + error.what());
            }
            std::set<std::string> seen_pins;
            for (const auto& pin : spec.pins) {
                if (reserved_pin(pin))
                    throw SpecError(file, line_number, "pin " + pin + " is named like a supply, a clock or an internal node");
                if (!seen_pins.insert(upper(pin)).second)
                    throw SpecError(file, line_number, "pin " + pin + " differs from another pin only in case");
            }
            spec.function = expression_text(*spec.pdn);
        } else if (statement == "keeper") {
            if (words.size() != 2)
                throw SpecError(file, line_number, "keeper needs one of conventional, modified, stacked, sleep");
            if (words[1] == "conventional")
                spec.keeper = Keeper::conventional;
            else if (words[1] == "modified")
                spec.keeper = Keeper::modified;
            else if (words[1] == "stacked")
                spec.keeper = Keeper::stacked;
            else if (words[1] == "sleep")
                spec.keeper = Keeper::sleep;
            else
                throw SpecError(file, line_number, "unknown keeper '" + words[1] + "'");
            keeper_line = line_number;
        } else if (statement == "size") {
            if (words.size() < 3)
                throw SpecError(file, line_number, "size needs a device and a width");
            const std::string& what = words[1];
            auto expect = [&](std::size_t count) {
                if (words.size() != count + 2)
                    throw SpecError(file, line_number,
                                    "size " + what + " needs " + std::to_string(count) + (count == 1 ? " size" : " sizes"));
            };
            if (what == "pdn") {
                expect(1);
                spec.pdn_size = size_of(words[2], Device::nfet_01v8, "pdn", false);
                have_pdn = true;
            } else if (what == "foot") {
                expect(1);
                spec.foot = size_of(words[2], Device::nfet_01v8, "foot", false);
                have_foot = true;
            } else if (what == "precharge") {
                expect(1);
                spec.precharge = size_of(words[2], Device::pfet_01v8_hvt, "precharge", false);
                have_precharge = true;
            } else if (what == "inverter") {
                expect(2);
                spec.inverter_pfet = size_of(words[2], Device::pfet_01v8_hvt, "inverter pfet", false);
                spec.inverter_nfet = size_of(words[3], Device::nfet_01v8, "inverter nfet", false);
                have_inverter = true;
            } else if (what == "keeper") {
                keeper_words.assign(words.begin() + 2, words.end());
                keeper_size_line = line_number;
                have_keeper_size = true;
            } else if (what == "sleep") {
                expect(1);
                spec.sleep = size_of(words[2], Device::nfet_01v8, "sleep", false);
                have_sleep = true;
            } else if (identifier(what)) {
                expect(1);
                pin_size_lines[what] = {size_of(words[2], Device::nfet_01v8, "pin " + what, false), line_number};
            } else {
                throw SpecError(file, line_number, "size of unknown device '" + what + "'");
            }
        } else {
            throw SpecError(file, line_number, "unknown statement '" + statement + "'");
        }
    }

    // whole-file rules
    int last = std::max(line_number, 1);
    if (spec.cell.empty())
        throw SpecError(file, last, "no cell statement");
    if (!spec.pdn)
        throw SpecError(file, last, "no function statement");
    if (!keeper_line)
        throw SpecError(file, last, "no keeper statement");
    if (!have_pdn || !have_foot || !have_precharge || !have_keeper_size || !have_inverter)
        throw SpecError(file, last, "sizes of pdn, foot, precharge, keeper and inverter are all needed");

    // keeper devices, now that the type is known
    std::size_t wanted = spec.keeper == Keeper::modified || spec.keeper == Keeper::stacked ? 2 : 1;
    line_number = keeper_size_line;
    if (keeper_words.size() != wanted)
        throw SpecError(file, keeper_size_line,
                        std::string("a ") + keeper_name(spec.keeper) + " keeper needs " + std::to_string(wanted) +
                            (wanted == 1 ? " size" : " sizes"));
    spec.keeper_sizes.push_back(size_of(keeper_words[0], Device::pfet_01v8_hvt, "keeper pfet", true));
    if (wanted == 2) {
        Device second = spec.keeper == Keeper::modified ? Device::nfet_01v8 : Device::pfet_01v8_hvt;
        spec.keeper_sizes.push_back(size_of(keeper_words[1], second, std::string("keeper ") +
                                            (second == Device::nfet_01v8 ? "nfet" : "second pfet"), true));
    }
    if (spec.keeper == Keeper::sleep && !have_sleep)
        throw SpecError(file, last, "a sleep keeper needs 'size sleep'");
    if (spec.keeper != Keeper::sleep && have_sleep)
        throw SpecError(file, seen["size sleep"], "'size sleep' needs keeper sleep");
    for (const auto& [pin, entry] : pin_size_lines) {
        if (std::find(spec.pins.begin(), spec.pins.end(), pin) == spec.pins.end())
            throw SpecError(file, entry.second, "size of pin " + pin + ", which the function does not use");
        spec.pin_sizes[pin] = entry.first;
    }
    return spec;
}

Spec read_spec(const std::string& path) {
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        throw SpecError(path, 0, "cannot be read: not a file");
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw SpecError(path, 0, "cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    std::string content = text.str();
    for (std::size_t i = 0; i < content.size(); ++i) {
        unsigned char c = static_cast<unsigned char>(content[i]);
        if (c == 0 || (c < 32 && c != '\n' && c != '\r' && c != '\t') || c > 126) {
            int line = 1 + static_cast<int>(std::count(content.begin(), content.begin() + static_cast<long>(i), '\n'));
            throw SpecError(path, line, "garbled: a byte that is not printable ASCII");
        }
    }
    return parse_spec(content, path);
}

}  // namespace ibkeep
