#include "spec.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <set>
#include <sstream>

#include <fcntl.h>
#include <unistd.h>

#include "placement.hpp"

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

// names
namespace {

std::string upper(const std::string& text) {
    std::string result;
    for (char c : text)
        result += static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return result;
}

}  // namespace

// Supplies, the clock, the sleep input, the output and the cell's inner nodes. The devices of the
// size statement are reserved too, so `size pdn` always means the PDN and never a pin named pdn.
bool reserved_name(const std::string& name) {
    static const std::set<std::string> names{"VPWR",  "VGND", "VPB",       "VNB",    "VDD",      "VSS",
                                             "GND",   "CLK",  "SLEEP",     "Z",      "X",        "FOOT",
                                             "KEEP",  "STACK", "PDN",      "PRECHARGE", "KEEPER", "INVERTER"};
    std::string upper_name = upper(name);
    if (names.count(upper_name))
        return true;
    return upper_name.size() > 3 && upper_name.compare(0, 3, "SER") == 0 &&
           std::all_of(upper_name.begin() + 3, upper_name.end(),
                       [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

std::string name_fault(const std::string& name) {
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0])))
        return "must begin with a letter";
    if (!std::all_of(name.begin(), name.end(),
                     [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }))
        return "may hold only letters, digits and '_'";
    if (name.size() > static_cast<std::size_t>(hd::longest_name))
        return "is longer than " + std::to_string(hd::longest_name) + " characters";
    if (reserved_name(name))
        return "is named like a supply, the clock, the output, an inner node or a sized device";
    return "";
}

// expression parser
namespace {

class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& pins, std::size_t start)
        : text_(text), pins_(pins), position_(start) {}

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
            // The depth is checked before going down, so a deep file cannot overflow the stack.
            if (++depth_ > hd::deepest_nesting)
                fail("parentheses nested deeper than " + std::to_string(hd::deepest_nesting));
            ++position_;
            auto inner = parse_or();
            skip_space();
            if (position_ >= text_.size() || text_[position_] != ')')
                fail("unbalanced parentheses: '(' not closed");
            ++position_;
            --depth_;
            return inner;
        }
        if (c == ')')
            fail("empty group or stray ')'");
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            fail(std::string("unexpected '") + c + "'");
        std::size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        auto node = std::make_unique<Expression>();
        node->pin = text_.substr(start, position_ - start);
        position_ = start;

        std::string fault = name_fault(node->pin);
        if (!fault.empty())
            fail("pin " + node->pin + " " + fault);
        for (const auto& pin : pins_) {
            if (pin == node->pin)
                fail("pin " + node->pin + " is used twice");
            if (upper(pin) == upper(node->pin))
                fail("pin " + node->pin + " differs from pin " + pin + " only in case");
        }
        if (pins_.size() >= static_cast<std::size_t>(hd::most_inputs))
            fail("more than " + std::to_string(hd::most_inputs) + " inputs");

        position_ += node->pin.size();
        pins_.push_back(node->pin);
        return node;
    }

    const std::string& text_;
    std::vector<std::string>& pins_;
    std::size_t position_;
    int depth_ = 0;
};

}  // namespace

std::unique_ptr<Expression> parse_expression(const std::string& text, std::vector<std::string>& pins, std::size_t start) {
    return Parser(text, pins, start).parse();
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

namespace {

// equal fingers on the manufacturing grid, the first ones one step wider where the width does not divide
struct FingerSplit {
    Coord count = 0;
    Coord narrow = 0;
    Coord wide = 0;
    Coord wide_count = 0;
};

FingerSplit split_of(Device device, Coord width) {
    Coord widest = device == Device::nfet_01v8 ? hd::nfet_widest_finger : hd::pfet_widest_finger;
    FingerSplit split;
    split.count = (width + widest - 1) / widest;
    if (split.count <= 0)
        return {};
    Coord steps = width / hd::manufacturing_grid;
    split.narrow = steps / split.count * hd::manufacturing_grid;
    split.wide_count = steps % split.count;
    split.wide = split.narrow + (split.wide_count ? hd::manufacturing_grid : 0);
    return split;
}

}  // namespace

Coord finger_count(Device device, Coord width, Coord length) {
    FingerSplit split = split_of(device, width);
    if (!split.count || !legal_finger(device, split.narrow, length) || !legal_finger(device, split.wide, length))
        return 0;
    return split.count;
}

std::vector<Coord> split_fingers(Device device, Coord width, Coord length) {
    if (!finger_count(device, width, length))
        return {};
    FingerSplit split = split_of(device, width);
    std::vector<Coord> fingers;
    for (Coord i = 0; i < split.count; ++i)
        fingers.push_back(i < split.wide_count ? split.wide : split.narrow);
    return fingers;
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::size_t begin = 0;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '\n' && text[i] != '\r')
            continue;
        lines.push_back(text.substr(begin, i - begin));
        if (text[i] == '\r' && i + 1 < text.size() && text[i + 1] == '\n')
            ++i;
        begin = i + 1;
    }
    if (begin < text.size())
        lines.push_back(text.substr(begin));
    return lines;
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

bool identifier(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0]))))
        return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// Sites that one device takes in its row, one column for each finger.
Coord device_sites(Device device, const Size& size) {
    return finger_count(device, size.width, size.length) * column_sites(size.length);
}

}  // namespace

namespace {

// One pass over the lines of a spec, then the rules that need the whole file.
class SpecReader {
public:
    explicit SpecReader(const std::string& file) { spec_.file = file; }

    Spec read(const std::string& text) {
        for (std::string line : split_lines(text)) {
            ++line_;
            std::size_t hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            statement(line);
        }
        check_complete();
        read_keeper_sizes();
        check_pin_sizes();
        check_width();
        return std::move(spec_);
    }

private:
    SpecError refuse(const std::string& reason) const { return SpecError(spec_.file, line_, reason); }

    Size size_of(const std::string& word, Device device, const std::string& role, bool may_be_long) const {
        Size size;
        std::size_t slash = word.find('/');
        try {
            size.width = parse_um(word.substr(0, slash));
            if (slash != std::string::npos)
                size.length = parse_um(word.substr(slash + 1));
        } catch (const std::invalid_argument& error) {
            throw refuse(role + ": " + error.what());
        }
        Coord least = hd::legal_sizes[0].width_min;
        for (const auto& row : hd::legal_sizes)
            if (row.device == device)
                least = std::min(least, row.width_min);
        if (size.width < least)
            throw refuse(role + ": W " + format_um(size.width) + " um is under the least W of " + format_um(least) + " um");
        if (size.length < hd::gate_length)
            throw refuse(role + ": L " + format_um(size.length) + " um is under 0.15 um");
        if (size.length != hd::gate_length && !may_be_long)
            throw refuse(role + ": only keepers may be longer than 0.15 um");

        // the gate is centred on its column, so half of L must be on the grid too
        if ((size.length / hd::manufacturing_grid) % 2)
            throw refuse(role + ": L " + format_um(size.length) +
                         " um puts the gate's edges off the 0.005 um grid, give L in steps of 0.01 um");
        if (!finger_count(device, size.width, size.length))
            throw refuse(role + ": " + (device == Device::nfet_01v8 ? "nfet_01v8" : "pfet_01v8_hvt") + " W " +
                         format_um(size.width) + " um L " + format_um(size.length) +
                         " um splits into no fingers that the template draws and the models simulate");
        return size;
    }

    // a cell may not share its name with one of its pins, checked on whichever line comes second
    void check_cell_against_pins() const {
        for (const auto& pin : spec_.pins)
            if (upper(pin) == upper(spec_.cell))
                throw refuse("cell " + spec_.cell + " shares its name with its pin " + pin);
    }

    void statement(const std::string& line) {
        auto words = words_of(line);
        if (words.empty())
            return;
        const std::string& statement = words[0];
        std::string key = statement == "size" && words.size() > 1 ? "size " + words[1] : statement;
        if (seen_.count(key))
            throw refuse("'" + key + "' repeats line " + std::to_string(seen_[key]));
        seen_[key] = line_;

        if (statement == "cell")
            cell(words);
        else if (statement == "function")
            function(line);
        else if (statement == "keeper")
            keeper(words);
        else if (statement == "size")
            size(words);
        else
            throw refuse("unknown statement '" + statement + "'");
    }

    void cell(const std::vector<std::string>& words) {
        if (words.size() != 2)
            throw refuse("cell needs one name of letters, digits and '_'");
        std::string fault = name_fault(words[1]);
        if (!fault.empty())
            throw refuse("cell " + words[1] + " " + fault);
        spec_.cell = words[1];
        check_cell_against_pins();
    }

    void function(const std::string& line) {
        std::size_t start = line.find("function") + 8;
        try {
            spec_.pdn = parse_expression(line, spec_.pins, start);
        } catch (const std::invalid_argument& error) {
            throw refuse(std::string("function: ") + error.what());
        }
        spec_.function = expression_text(*spec_.pdn);
        check_cell_against_pins();
    }

    void keeper(const std::vector<std::string>& words) {
        if (words.size() != 2)
            throw refuse("keeper needs one of conventional, modified, stacked, sleep");
        if (words[1] == "conventional")
            spec_.keeper = Keeper::conventional;
        else if (words[1] == "modified")
            spec_.keeper = Keeper::modified;
        else if (words[1] == "stacked")
            spec_.keeper = Keeper::stacked;
        else if (words[1] == "sleep")
            spec_.keeper = Keeper::sleep;
        else
            throw refuse("unknown keeper '" + words[1] + "'");
        keeper_line_ = line_;
    }

    void size(const std::vector<std::string>& words) {
        if (words.size() < 3)
            throw refuse("size needs a device and a width");
        const std::string& what = words[1];
        auto expect = [&](std::size_t count) {
            if (words.size() != count + 2)
                throw refuse("size " + what + " needs " + std::to_string(count) + (count == 1 ? " size" : " sizes"));
        };
        if (what == "pdn") {
            expect(1);
            spec_.pdn_size = size_of(words[2], Device::nfet_01v8, "pdn", false);
            have_pdn_ = true;
        } else if (what == "foot") {
            expect(1);
            spec_.foot = size_of(words[2], Device::nfet_01v8, "foot", false);
            have_foot_ = true;
        } else if (what == "precharge") {
            expect(1);
            spec_.precharge = size_of(words[2], Device::pfet_01v8_hvt, "precharge", false);
            have_precharge_ = true;
        } else if (what == "inverter") {
            expect(2);
            spec_.inverter_pfet = size_of(words[2], Device::pfet_01v8_hvt, "inverter pfet", false);
            spec_.inverter_nfet = size_of(words[3], Device::nfet_01v8, "inverter nfet", false);
            have_inverter_ = true;
        } else if (what == "keeper") {
            keeper_words_.assign(words.begin() + 2, words.end());
            keeper_size_line_ = line_;
            have_keeper_size_ = true;
        } else if (what == "sleep") {
            expect(1);
            spec_.sleep = size_of(words[2], Device::nfet_01v8, "sleep", false);
            have_sleep_ = true;
        } else if (identifier(what)) {
            expect(1);
            pin_size_lines_[what] = {size_of(words[2], Device::nfet_01v8, "pin " + what, false), line_};
        } else {
            throw refuse("size of unknown device '" + what + "'");
        }
    }

    // whole-file rules
    void check_complete() {
        last_ = std::max(line_, 1);
        if (spec_.cell.empty())
            throw SpecError(spec_.file, last_, "no cell statement");
        if (!spec_.pdn)
            throw SpecError(spec_.file, last_, "no function statement");
        if (!keeper_line_)
            throw SpecError(spec_.file, last_, "no keeper statement");
        if (!have_pdn_ || !have_foot_ || !have_precharge_ || !have_keeper_size_ || !have_inverter_)
            throw SpecError(spec_.file, last_, "sizes of pdn, foot, precharge, keeper and inverter are all needed");
    }

    // keeper devices, now that the type is known
    void read_keeper_sizes() {
        wanted_ = spec_.keeper == Keeper::modified || spec_.keeper == Keeper::stacked ? 2 : 1;
        line_ = keeper_size_line_;
        if (keeper_words_.size() != wanted_)
            throw refuse(std::string("a ") + keeper_name(spec_.keeper) + " keeper needs " + std::to_string(wanted_) +
                         (wanted_ == 1 ? " size" : " sizes"));
        spec_.keeper_sizes.push_back(size_of(keeper_words_[0], Device::pfet_01v8_hvt, "keeper pfet", true));
        second_keeper_ = spec_.keeper == Keeper::modified ? Device::nfet_01v8 : Device::pfet_01v8_hvt;
        if (wanted_ == 2)
            spec_.keeper_sizes.push_back(size_of(keeper_words_[1], second_keeper_, std::string("keeper ") +
                                                 (second_keeper_ == Device::nfet_01v8 ? "nfet" : "second pfet"), true));
        if (spec_.keeper == Keeper::sleep && !have_sleep_)
            throw SpecError(spec_.file, last_, "a sleep keeper needs 'size sleep'");
        if (spec_.keeper != Keeper::sleep && have_sleep_)
            throw SpecError(spec_.file, seen_["size sleep"], "'size sleep' needs keeper sleep");
    }

    void check_pin_sizes() {
        for (const auto& [pin, entry] : pin_size_lines_) {
            if (std::find(spec_.pins.begin(), spec_.pins.end(), pin) == spec_.pins.end())
                throw SpecError(spec_.file, entry.second, "size of pin " + pin + ", which the function does not use");
            spec_.pin_sizes[pin] = entry.first;
        }
    }

    // Lower bound of the width. Every finger is a column of its own and a row keeps one site free
    // at each side. The sites are summed per line, so a refusal can name the line that adds most.
    void check_width() {
        std::map<int, Coord> nfet_sites, pfet_sites;
        for (const auto& pin : spec_.pins) {
            auto found = spec_.pin_sizes.find(pin);
            if (found == spec_.pin_sizes.end())
                nfet_sites[seen_["size pdn"]] += device_sites(Device::nfet_01v8, spec_.pdn_size);
            else
                nfet_sites[pin_size_lines_[pin].second] += device_sites(Device::nfet_01v8, found->second);
        }
        nfet_sites[seen_["size foot"]] += device_sites(Device::nfet_01v8, spec_.foot);
        nfet_sites[seen_["size inverter"]] += device_sites(Device::nfet_01v8, spec_.inverter_nfet);
        pfet_sites[seen_["size inverter"]] += device_sites(Device::pfet_01v8_hvt, spec_.inverter_pfet);
        pfet_sites[seen_["size precharge"]] += device_sites(Device::pfet_01v8_hvt, spec_.precharge);
        pfet_sites[keeper_size_line_] += device_sites(Device::pfet_01v8_hvt, spec_.keeper_sizes[0]);
        if (wanted_ == 2)
            (second_keeper_ == Device::nfet_01v8 ? nfet_sites : pfet_sites)[keeper_size_line_] +=
                device_sites(second_keeper_, spec_.keeper_sizes[1]);
        if (have_sleep_)
            nfet_sites[seen_["size sleep"]] += device_sites(Device::nfet_01v8, spec_.sleep);

        auto total = [](const std::map<int, Coord>& sites) {
            Coord sum = 2 * hd::strip_margin / hd::site_width;
            for (const auto& entry : sites)
                sum += entry.second;
            return sum;
        };
        Coord nfet_total = total(nfet_sites), pfet_total = total(pfet_sites);
        bool nfet_wider = nfet_total >= pfet_total;
        Coord widest = std::max(nfet_total, pfet_total);
        if (widest > hd::widest_cell_sites) {
            const auto& sites = nfet_wider ? nfet_sites : pfet_sites;
            auto cause = sites.begin();
            for (auto entry = sites.begin(); entry != sites.end(); ++entry)
                if (entry->second > cause->second)
                    cause = entry;
            throw SpecError(spec_.file, cause->first,
                            std::string(nfet_wider ? "nfet" : "pfet") + " row needs at least " + std::to_string(widest) +
                                " sites, and the widest cell is " + std::to_string(hd::widest_cell_sites) + " sites");
        }
    }

    Spec spec_;
    std::map<std::string, int> seen_;
    std::map<std::string, std::pair<Size, int>> pin_size_lines_;
    int line_ = 0;
    int last_ = 1;
    bool have_pdn_ = false, have_foot_ = false, have_precharge_ = false, have_keeper_size_ = false, have_inverter_ = false,
         have_sleep_ = false;
    int keeper_line_ = 0, keeper_size_line_ = 0;
    std::vector<std::string> keeper_words_;
    std::size_t wanted_ = 1;
    Device second_keeper_ = Device::pfet_01v8_hvt;
};

}  // namespace

Spec parse_spec(const std::string& text, const std::string& file) { return SpecReader(file).read(text); }

// The file is read with plain read(2) calls, so a failed read is refused with its reason
// and is never taken for an empty file.
Spec read_spec(const std::string& path) {
    std::error_code error;
    auto status = std::filesystem::status(path, error);
    if (error)
        throw SpecError(path, 0, "cannot be read: " + error.message());
    if (!std::filesystem::is_regular_file(status))
        throw SpecError(path, 0, "cannot be read: not a file");

    int descriptor = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
    if (descriptor < 0)
        throw SpecError(path, 0, std::string("cannot be read: ") + std::strerror(errno));
    std::string content;
    char buffer[65536];
    for (;;) {
        ssize_t count = ::read(descriptor, buffer, sizeof buffer);
        if (count < 0 && errno == EINTR)
            continue;
        if (count < 0) {
            int reason = errno;
            ::close(descriptor);
            throw SpecError(path, 0, std::string("cannot be read: ") + std::strerror(reason));
        }
        if (count == 0)
            break;
        content.append(buffer, static_cast<std::size_t>(count));
    }
    ::close(descriptor);

    int line_number = 0;
    for (const auto& line : split_lines(content)) {
        ++line_number;
        for (char byte : line) {
            unsigned char c = static_cast<unsigned char>(byte);
            if (c == 0 || (c < 32 && c != '\t') || c > 126)
                throw SpecError(path, line_number, "garbled: a byte that is not printable ASCII");
        }
    }
    return parse_spec(content, path);
}

}  // namespace ibkeep
