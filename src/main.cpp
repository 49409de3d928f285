// ibkeep: domino cell generator for the sky130_fd_sc_hd row
#include <algorithm>
#include <array>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include "checker.hpp"
#include "generate.hpp"
#include "layout.hpp"
#include "netlist.hpp"
#include "spec.hpp"
#include "writers.hpp"

namespace fs = std::filesystem;
using namespace ibkeep;

namespace {

int usage() {
    std::cerr << "usage: ibkeep gen SPEC -o DIR | ibkeep check DIR | ibkeep spec SPEC\n";
    return 2;
}

// what() is "OUTPUT: reason", and main adds "ibkeep: "
class OutputError : public std::runtime_error {
public:
    OutputError(const std::string& output, const std::string& reason) : std::runtime_error(output + ": " + reason) {}
};

struct Output {
    std::string given;
    fs::path folder;                // as given, without trailing '/'
    fs::path parent;
    fs::path existing;              // nearest ancestor that exists
    std::vector<fs::path> missing;  // folders to make below it, outermost first
};

struct View {
    std::string file;
    std::string text;
};

const std::array<const char*, 5> view_extensions = {"cdl", "mag", "lef", "json", "check"};

std::string system_reason(int number) {
    return std::strerror(number);
}

fs::path above(const fs::path& path) {
    return path.has_parent_path() ? path.parent_path() : fs::path(".");
}

fs::path resolved(const fs::path& path) {
    std::error_code error;
    fs::path result = fs::weakly_canonical(path, error);
    return error ? fs::absolute(path).lexically_normal() : result;
}

bool inside(const fs::path& path, const fs::path& folder) {
    auto stop = std::mismatch(folder.begin(), folder.end(), path.begin(), path.end()).first;
    return stop == folder.end();
}

// effective permissions, which are what mkdir, rename and unlink will see
bool writable(const fs::path& folder) {
    return ::faccessat(AT_FDCWD, folder.c_str(), W_OK | X_OK, AT_EACCESS) == 0;
}

// In a sticky folder only root and the owners of the folder or of the entry may rename or remove it.
bool sticky_blocks(const fs::path& folder, const fs::path& entry) {
    struct stat folder_status {}, entry_status {};
    if (::stat(folder.c_str(), &folder_status) != 0 || ::lstat(entry.c_str(), &entry_status) != 0)
        return false;
    uid_t user = ::geteuid();
    return (folder_status.st_mode & S_ISVTX) && user != 0 && folder_status.st_uid != user && entry_status.st_uid != user;
}

// NAME of a view NAME.EXT that gen writes, or empty
std::string view_cell(const std::string& file) {
    auto dot = file.rfind('.');
    if (dot == std::string::npos || dot == 0)
        return {};
    std::string cell = file.substr(0, dot);
    std::string extension = file.substr(dot + 1);
    if (std::find(view_extensions.begin(), view_extensions.end(), extension) == view_extensions.end())
        return {};
    for (char c : cell)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return {};
    return cell;
}

// Every refusal comes from here, before the spec is read, so a bad -o costs no placement or routing.
Output check_output(const std::string& given, const std::string& spec_path) {
    auto refuse = [&](const std::string& reason) { return OutputError(given, reason); };
    if (given.empty())
        throw refuse("the output path is empty");

    std::string text = given;
    while (text.size() > 1 && text.back() == '/')
        text.pop_back();
    Output output{given, text, {}, {}, {}};
    std::string name = output.folder.filename().string();
    if (name.empty())
        throw refuse("is the root folder");
    if (name == "." || name == "..")
        throw refuse("ends in '" + name + "', give the folder by its own name");

    // nearest existing ancestor
    output.parent = above(output.folder);
    fs::path ancestor = output.parent;
    for (;;) {
        std::error_code error;
        fs::file_status status = fs::status(ancestor, error);
        if (!error) {
            if (!fs::is_directory(status))
                throw refuse(ancestor.string() + " is not a folder");
            break;
        }
        bool absent = error == std::errc::no_such_file_or_directory || error == std::errc::not_a_directory;
        if (!absent)
            throw refuse("cannot reach " + ancestor.string() + ": " + error.message());
        if (fs::is_symlink(fs::symlink_status(ancestor, error)))
            throw refuse(ancestor.string() + " is a broken symbolic link");
        fs::path next = above(ancestor);
        if (next == ancestor)
            throw refuse("cannot reach " + ancestor.string());
        output.missing.insert(output.missing.begin(), ancestor);
        ancestor = next;
    }
    output.existing = ancestor;

    std::error_code error;
    fs::file_status status = fs::symlink_status(output.folder, error);
    if (error && error != std::errc::no_such_file_or_directory)
        throw refuse(error.message());
    bool replaces = fs::exists(status);
    if (replaces) {
        if (fs::is_symlink(status))
            throw refuse("is a symbolic link, not a folder");
        if (fs::is_regular_file(status))
            throw refuse("is a file, not a folder");
        if (!fs::is_directory(status))
            throw refuse("is not a folder");

        // the spec, by its own path and through links
        fs::path home = resolved(output.folder);
        fs::path spec(spec_path);
        if (inside(resolved(above(spec)) / spec.filename(), home) || inside(resolved(spec), home))
            throw refuse("holds the spec " + spec_path);

        // earlier views of one cell and nothing else, in name order so a refusal names the same file every time
        std::vector<fs::path> entries;
        fs::directory_iterator entry(output.folder, error);
        for (; !error && entry != fs::directory_iterator(); entry.increment(error))
            entries.push_back(entry->path());
        if (error)
            throw refuse("cannot be read: " + error.message());
        std::sort(entries.begin(), entries.end());
        std::set<std::string> cells;
        for (const auto& path : entries) {
            std::string file = path.filename().string();
            std::string cell = view_cell(file);
            if (cell.empty() || !fs::is_regular_file(fs::symlink_status(path, error)))
                throw refuse("holds " + file + ", which gen does not write");
            if (sticky_blocks(output.folder, path))
                throw refuse("holds " + file + ", which belongs to another user in a sticky folder");
            cells.insert(cell);
        }
        if (cells.size() > 1)
            throw refuse("holds views of both " + *cells.begin() + " and " + *std::next(cells.begin()));
    }

    if (!writable(output.existing))
        throw refuse(output.existing.string() + " is not writable");
    if (replaces) {
        if (!writable(output.folder))
            throw refuse("the folder is not writable");
        if (sticky_blocks(output.parent, output.folder))
            throw refuse("belongs to another user in the sticky folder " + output.parent.string());
    }
    return output;
}

// Holds off SIGINT, SIGTERM and SIGHUP while views move, so an interrupt cannot strand a staging
// or backup folder. A pending signal is delivered when this goes out of scope.
class SignalHold {
public:
    SignalHold() {
        sigset_t held;
        sigemptyset(&held);
        for (int number : {SIGINT, SIGTERM, SIGHUP})
            sigaddset(&held, number);
        sigprocmask(SIG_BLOCK, &held, &previous);
    }
    ~SignalHold() { sigprocmask(SIG_SETMASK, &previous, nullptr); }
    SignalHold(const SignalHold&) = delete;
    SignalHold& operator=(const SignalHold&) = delete;

private:
    sigset_t previous;
};

void write_file(const fs::path& path, const std::string& text) {
    std::FILE* file = std::fopen(path.c_str(), "wb");
    bool written = file && std::fwrite(text.data(), 1, text.size(), file) == text.size();
    int number = errno;
    if (file && std::fclose(file) != 0 && written) {
        written = false;
        number = errno;
    }
    if (!written)
        throw std::runtime_error("cannot write " + path.filename().string() + ": " + system_reason(number));
}

mode_t folder_mode() {
    mode_t mask = ::umask(0);
    ::umask(mask);
    return 0777 & ~mask;
}

// a fresh folder beside the target, named like views.new.Xq3T9a
fs::path make_beside(const Output& output, const std::string& role) {
    std::string stem = output.folder.filename().string().substr(0, 200);
    std::string pattern = (output.parent / (stem + "." + role + ".XXXXXX")).string();
    if (!::mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make a folder in " + output.parent.string() + ": " + system_reason(errno));
    return pattern;
}

// Views are staged beside the target and swapped in. On any failure the folders made here are
// removed and the old views are back where they were.
void place_views(const Output& output, const std::vector<View>& views) {
    SignalHold hold;
    std::vector<fs::path> created;
    fs::path staging;
    auto discard = [&]() {
        std::error_code ignored;
        if (!staging.empty())
            fs::remove_all(staging, ignored);
        for (auto folder = created.rbegin(); folder != created.rend(); ++folder)
            fs::remove(*folder, ignored);
    };

    // staging
    try {
        for (const auto& folder : output.missing) {
            if (::mkdir(folder.c_str(), 0777) == 0)
                created.push_back(folder);
            else if (errno != EEXIST || !fs::is_directory(folder))
                throw std::runtime_error("cannot make " + folder.string() + ": " + system_reason(errno));
        }
        staging = make_beside(output, "new");
        for (const auto& view : views)
            write_file(staging / view.file, view.text);
        if (::chmod(staging.c_str(), folder_mode()) != 0)
            throw std::runtime_error("cannot set the mode of " + staging.string() + ": " + system_reason(errno));
    } catch (const std::runtime_error& error) {
        discard();
        throw OutputError(output.given, error.what());
    } catch (...) {
        discard();
        throw;
    }

    // old views aside
    fs::path backup;
    std::error_code error;
    if (fs::exists(fs::symlink_status(output.folder, error))) {
        try {
            backup = make_beside(output, "old");
        } catch (const std::runtime_error& failure) {
            discard();
            throw OutputError(output.given, failure.what());
        }
        // rename onto the empty backup folder, which replaces it
        if (::rename(output.folder.c_str(), backup.c_str()) != 0) {
            std::string reason = "cannot move the old views aside: " + system_reason(errno);
            fs::remove(backup, error);
            discard();
            throw OutputError(output.given, reason);
        }
    }

    // new views in
    if (::rename(staging.c_str(), output.folder.c_str()) != 0) {
        std::string reason = "cannot move the new views in: " + system_reason(errno);
        if (!backup.empty() && ::rename(backup.c_str(), output.folder.c_str()) != 0) {
            // the backup is the only copy of the old views, so it stays
            reason += ", and the old views could not be put back from " + backup.string() + ": " + system_reason(errno);
        }
        discard();
        throw OutputError(output.given, reason);
    }
    staging.clear();
    if (backup.empty())
        return;

    // old views out
    fs::remove_all(backup, error);
    if (!error)
        return;

    // put back what is left of the old views
    std::string reason = "cannot remove the old views: " + error.message();
    std::string kept = ", the new views are kept and the old left in " + backup.string();
    try {
        staging = make_beside(output, "new");
    } catch (const std::runtime_error& failure) {
        throw OutputError(output.given, reason + kept);
    }
    if (::rename(output.folder.c_str(), staging.c_str()) != 0) {
        fs::remove(staging, error);
        throw OutputError(output.given, reason + kept);
    }
    if (::rename(backup.c_str(), output.folder.c_str()) != 0) {
        ::rename(staging.c_str(), output.folder.c_str());
        throw OutputError(output.given, reason + kept);
    }
    discard();
    throw OutputError(output.given, reason + ", what is left of them is put back");
}

int count_mcons(const Layout& layout, const std::string& net) {
    int count = 0;
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::mcon && shape.net == net)
            ++count;
    return count;
}

std::string format(const char* pattern, ...) {
    char text[256];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

int generate(const std::string& spec_path, const std::string& given) {
    auto start = std::chrono::steady_clock::now();
    Output output = check_output(given, spec_path);
    Spec spec = read_spec(spec_path);
    Netlist netlist = build_netlist(spec);
    std::string made_by = "ibkeep gen " + spec_path;

    Generated generated = generate_layout(netlist);
    if (!generated.routed) {
        std::cerr << spec_path << ": " << spec.cell << " is unroutable";
        if (!generated.unroutable.empty()) {
            std::cerr << ", nets";
            for (const auto& net : generated.unroutable)
                std::cerr << ' ' << net;
            std::cerr << " failed within " << router_rounds << " rounds";
        }
        if (!generated.trouble.empty())
            std::cerr << " (" << generated.trouble << ")";
        std::cerr << " after " << generated.attempts << " drawings and " << generated.search_steps
                  << " search steps; no views written\n";
        return 1;
    }
    const Layout& layout = generated.layout;
    auto findings = check_layout(layout);

    place_views(output, {{spec.cell + ".cdl", write_cdl(netlist, made_by)},
                         {spec.cell + ".mag", write_mag(layout, netlist, made_by)},
                         {spec.cell + ".lef", write_lef(layout, netlist, made_by)},
                         {spec.cell + ".json", write_json(layout, netlist, spec, made_by)},
                         {spec.cell + ".check", check_report(layout, findings)}});

    // summary line
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    double width = layout.width / 1000.0;
    double height = layout.height / 1000.0;
    std::vector<std::string> fields = {
        format("%d sites", static_cast<int>(layout.width / hd::site_width)),
        format("%.3f um x %.2f um = %.2f um2", width, height, width * height),
        format("%d mcon on X", count_mcons(layout, "X")),
        format("%d routing rounds", generated.rounds),
        format("%ld search steps", generated.search_steps),
        format("%zu findings", findings.size()),
        format("%.2f s", seconds),
    };
    std::string summary = spec.cell + ":";
    for (size_t index = 0; index < fields.size(); ++index)
        summary += (index ? ", " : " ") + fields[index];
    std::printf("%s\n", summary.c_str());
    return 0;
}

// reads a spec and prints its devices, without drawing anything
int show_spec(const std::string& path) {
    Spec spec = read_spec(path);
    Netlist netlist = build_netlist(spec);
    std::cout << spec.cell << ": " << spec.function << ", " << keeper_name(spec.keeper) << " keeper\n";
    for (const auto& transistor : netlist.transistors) {
        std::cout << "  " << transistor.name << ' ' << model_name(transistor.device) << " w=" << format_um(transistor.size.width)
                  << " l=" << format_um(transistor.size.length) << " fingers";
        for (Coord finger : transistor.fingers)
            std::cout << ' ' << format_um(finger);
        std::cout << "\n";
    }
    return 0;
}

int check(const fs::path& dir) {
    std::vector<fs::path> found;
    if (fs::is_directory(dir))
        for (const auto& entry : fs::directory_iterator(dir))
            if (entry.path().extension() == ".json")
                found.push_back(entry.path());
    if (found.size() != 1) {
        std::cerr << dir.string() << ": expected one NAME.json, found " << found.size() << "\n";
        return 2;
    }
    Layout layout = read_json_layout(found.front().string());
    auto findings = check_layout(layout);
    std::cout << check_report(layout, findings);
    return findings.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.size() == 4 && args[0] == "gen" && args[2] == "-o")
            return generate(args[1], args[3]);
        if (args.size() == 2 && args[0] == "check")
            return check(args[1]);
        if (args.size() == 2 && args[0] == "spec")
            return show_spec(args[1]);
    } catch (const SpecError& error) {
        std::cerr << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "ibkeep: " << error.what() << "\n";
        return 2;
    }
    return usage();
}
