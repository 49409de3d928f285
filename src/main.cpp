// ibkeep: domino cell generator for the sky130_fd_sc_hd row
#include <chrono>
#include <cstdlib>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "checker.hpp"
#include "generate.hpp"
#include "layout.hpp"
#include "netlist.hpp"
#include "placement.hpp"
#include "router.hpp"
#include "spec.hpp"
#include "writers.hpp"

namespace fs = std::filesystem;
using namespace ibkeep;

namespace {


int usage() {
    std::cerr << "usage: ibkeep gen SPEC -o DIR\n       ibkeep check DIR\n       ibkeep spec SPEC\n";
    return 2;
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

int count_mcons(const Layout& layout, const std::string& net) {
    int count = 0;
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::mcon && shape.net == net)
            ++count;
    return count;
}

int generate(const std::string& spec_path, const fs::path& out_dir) {
    auto start = std::chrono::steady_clock::now();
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
        std::cerr << "; no views written\n";
        return 1;
    }
    const Layout& layout = generated.layout;
    const RouteResult routed{true, generated.rounds, {}};

    auto findings = check_layout(layout);

    // all views into a fresh folder, then moved into place
    fs::path parent = out_dir.has_parent_path() ? out_dir.parent_path() : fs::path(".");
    fs::create_directories(parent);
    std::mt19937 random(std::random_device{}());
    fs::path staging = parent / (out_dir.filename().string() + ".tmp" + std::to_string(random() % 1000000));
    fs::create_directories(staging);
    try {
        write_file(staging / (spec.cell + ".cdl"), write_cdl(netlist, made_by));
        write_file(staging / (spec.cell + ".mag"), write_mag(layout, netlist, made_by));
        write_file(staging / (spec.cell + ".lef"), write_lef(layout, netlist, made_by));
        write_file(staging / (spec.cell + ".json"), write_json(layout, netlist, spec, made_by));
        write_file(staging / (spec.cell + ".check"), check_report(layout, findings));
    } catch (...) {
        fs::remove_all(staging);
        throw;
    }
    fs::path old = parent / (out_dir.filename().string() + ".old" + std::to_string(random() % 1000000));
    if (fs::exists(out_dir))
        fs::rename(out_dir, old);
    fs::rename(staging, out_dir);
    if (fs::exists(old))
        fs::remove_all(old);

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    double area = layout.width / 1000.0 * layout.height / 1000.0;
    std::printf("%s: %d sites, %.3f um x %.2f um = %.2f um2, %d mcon on X, %d routing rounds, %zu findings, %.2f s\n",
                spec.cell.c_str(), static_cast<int>(layout.width / hd::site_width), layout.width / 1000.0,
                layout.height / 1000.0, area, count_mcons(layout, "X"), routed.rounds, findings.size(), seconds);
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
