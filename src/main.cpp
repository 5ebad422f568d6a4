// ---------------------------------------------------------------------------
// main.cpp  nodelle command line
// ---------------------------------------------------------------------------
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "characterise/cell.h"
#include "characterise/description.h"
#include "characterise/rc_capacitance.h"
#include "constraints/search.h"
#include "corner/corner.h"
#include "liberty/liberty.h"
#include "liberty/merge.h"
#include "liberty/writer.h"
#include "netlist/netlist.h"
#include "recheck/recheck.h"
#include "report/cell_report.h"
#include "report/constraints_report.h"
#include "report/pending.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using namespace nodelle;

namespace {

void write_file(const std::string& path, const std::string& text)
{
    const auto parent = fs::path(path).parent_path();
    if (!parent.empty())
        fs::create_directories(parent);
    const auto temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        if (!file)
            throw std::runtime_error(fmt::format("cannot write {}", path));
        file << text;
        if (!file)
            throw std::runtime_error(fmt::format("cannot write {}", path));
    }
    fs::rename(temporary, path);
}

// ---------------------------------------------------------------------------
// corner
// ---------------------------------------------------------------------------
int run_corner(const std::string& name, const std::string& liberty_path, const std::string& lef_path,
               const std::vector<std::string>& descriptions, const std::string& out)
{
    std::vector<std::string> cells;
    for (const auto& path : descriptions)
        cells.push_back(load_description(path).name);
    const auto corner = read_corner(name, liberty_path, lef_path, cells);
    write_file(out, to_json(corner).dump(2) + "\n");
    std::cout << fmt::format("corner {}: {} cells, derate {}, wrote {}\n", name, cells.size(), corner.slew_derate,
                             out);
    return 0;
}

// ---------------------------------------------------------------------------
// netlist
// ---------------------------------------------------------------------------
int run_netlist(const std::string& spice, const std::string& cell, const std::string& out)
{
    const auto text = read_text(spice);
    write_file(out, "* " + cell + ", cut from the kit SPICE by nodelle netlist\n" + cut_subckt(text, cell, spice));
    return 0;
}

// ---------------------------------------------------------------------------
// characterise
// ---------------------------------------------------------------------------
struct CharacteriseOptions {
    std::string corner;
    std::vector<std::string> descriptions;
    std::string netlists = "build/netlists";
    std::string extracted = "build/extracted";
    std::string models;
    std::string section = "tt";
    std::string decks = "decks";
    std::string runs = "build/runs";
    std::string cache = "build/cache";
    std::string out = "build/cells";
    std::string library_prefix = "nodelle";
    std::string command = "make cells";
    std::string commit = "unknown";
    std::string kit_liberty;                  // read for comparison in reports only
    std::vector<std::string> committed;       // CELL=PATH, constraint tables read rather than searched
    std::vector<std::string> committed_cells; // CELL=PATH, the whole cell read rather than simulated
    std::vector<std::string> research;        // CELL/CONSTRAINT/TABLE/I[/J] of a committed table, written
    std::vector<std::string> search_again;    // the same, held to the committed values
    std::optional<double> search_step;                      // s
    std::optional<double> search_largest_step;              // s
    std::optional<double> search_trtol;
    unsigned workers = 0;
};

// The search's step setting. A search step given alone is also its largest
// step, as it was before the largest step was an option.
SimulationSetting search_steps(const CharacteriseOptions& options)
{
    SimulationSetting setting;
    if (options.search_step)
        setting.search_step = *options.search_step;
    setting.search_largest_step = options.search_largest_step;
    if (options.search_trtol)
        setting.search_trtol = *options.search_trtol;
    return setting;
}

std::vector<CellSetup> cell_setups(const CharacteriseOptions& options, const Corner& corner,
                                   std::vector<std::string>& netlists)
{
    std::vector<CellSetup> setups;
    for (const auto& path : options.descriptions) {
        CellSetup setup;
        setup.description = load_description(path);
        const auto& name = setup.description.name;
        const auto folder = setup.description.netlist == "kit" ? options.netlists : options.extracted;
        // relative to the run folders, so that a copy of the project hits the same cache entries
        const auto netlist = folder + "/" + name + ".spice";
        setup.setting.netlist = fs::relative(fs::absolute(netlist), fs::absolute(options.runs) / "w00").string();
        setup.setting.models = options.models;
        setup.setting.section = options.section;
        setup.setting.decks = options.decks;
        setup.setting.vdd = corner.nom_voltage;
        setup.setting.temperature = corner.nom_temperature;
        const auto steps = search_steps(options);
        setup.setting.search_step = steps.search_step;
        setup.setting.search_largest_step = steps.search_largest_step;
        setup.setting.search_trtol = steps.search_trtol;
        setup.ports = subckt_ports(read_text(netlist), name, netlist);
        netlists.push_back(netlist);
        setups.push_back(setup);
    }
    return setups;
}

// one cache context a cell, so that a changed netlist re-runs only its own cell
std::vector<RunCache> run_caches(const CharacteriseOptions& options, const std::vector<std::string>& netlists)
{
    const auto version = ngspice_version_line();
    ModelFiles models;
    std::vector<RunCache> caches;
    for (const auto& netlist : netlists)
        caches.emplace_back(options.cache, cache_context({netlist}, version, options.models, options.section, models));
    return caches;
}

unsigned worker_count(const CharacteriseOptions& options)
{
    return options.workers ? options.workers : std::max(1u, std::thread::hardware_concurrency());
}

// What every simulating command reads first: the corner, each cell with its
// own run cache, and the runner
struct RunInputs {
    Corner corner;
    std::vector<CellSetup> setups;
    std::vector<RunCache> caches;
    Runner runner;

    explicit RunInputs(const CharacteriseOptions& options)
        : corner(load_corner(options.corner)), runner(options.runs, worker_count(options), nullptr)
    {
        std::vector<std::string> netlists;
        setups = cell_setups(options, corner, netlists);
        caches = run_caches(options, netlists);
        for (std::size_t index = 0; index < setups.size(); ++index)
            setups[index].cache = &caches[index];
    }
};

int run_characterise(const CharacteriseOptions& options)
{
    constraints::check_step_setting(search_steps(options));

    RunInputs inputs(options);
    const auto& corner = inputs.corner;
    auto& runner = inputs.runner;

    // the CI sample's committed results, and points of them searched again
    auto read_committed = [&](const std::string& item, const std::string& option, bool whole) {
        const auto equals = item.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(fmt::format("{} '{}' is not CELL=PATH", option, item));
        const auto cell = item.substr(0, equals);
        const auto path = item.substr(equals + 1);
        bool found = false;
        for (auto& setup : inputs.setups) {
            if (setup.description.name != cell)
                continue;
            if (setup.committed_constraints)
                throw std::runtime_error(fmt::format("{} is committed twice", cell));
            try {
                setup.committed_constraints = nlohmann::json::parse(read_text(path));
            } catch (const nlohmann::json::exception& error) {
                throw std::runtime_error(fmt::format("{}: {}", path, error.what()));
            }
            setup.committed_path = path;
            setup.committed_cell = whole;
            found = true;
        }
        if (!found)
            throw std::runtime_error(fmt::format("{} names {}, which is not characterised", option, cell));
    };
    for (const auto& item : options.committed)
        read_committed(item, "--committed-constraints", false);
    for (const auto& item : options.committed_cells)
        read_committed(item, "--committed", true);
    auto add_research = [&](const std::string& item, const std::string& option, bool compare) {
        const auto slash = item.find('/');
        bool found = false;
        for (auto& setup : inputs.setups) {
            if (slash == std::string::npos || setup.description.name != item.substr(0, slash))
                continue;
            setup.research.push_back(constraints::parse_research(item.substr(slash + 1)));
            setup.research.back().compare = compare;
            found = true;
        }
        if (!found)
            throw std::runtime_error(fmt::format("{} '{}' names no characterised cell", option, item));
    };
    for (const auto& item : options.research)
        add_research(item, "--research", false);
    for (const auto& item : options.search_again)
        add_research(item, "--search-again", true);

    DelayRefinement refinement;
    refinement.bound.absolute = 1e-12 / 1e-9;   // 1 ps in the library's ns
    const auto results = characterise(inputs.setups, corner, runner, refinement);

    std::optional<liberty::Group> kit;
    if (!options.kit_liberty.empty())
        kit = liberty::parse_file(options.kit_liberty);
    const auto* kit_library = kit ? &*kit : nullptr;
    // Every cell's results are written before any report, so that a report
    // that cannot be made does not lose the run's simulations with it.
    for (const auto& result : results) {
        const auto folder = options.out + "/" + result.description.name;
        write_file(folder + "/" + corner.name + ".json", to_json(result).dump(2) + "\n");
        write_file(folder + "/results.json", committed_json(result, options.command, options.commit).dump(1) + "\n");
    }
    for (const auto& result : results) {
        const auto& name = result.description.name;
        const auto folder = options.out + "/" + name;
        const auto library_name = fmt::format("{}_{}", options.library_prefix, name);
        const auto library = cell_library(corner, result, library_name);
        write_file(folder + "/" + corner.name + ".lib",
                   generated_banner(options.command, options.commit) + liberty::print(library));
    }
    for (const auto& result : results) {
        const auto report = cell_report(result, kit_library, options.command, options.commit);
        write_file(options.out + "/" + result.description.name + "/report.md", report);
        std::cout << report << "\n";
    }
    std::cout << fmt::format("{} sweeps simulated, {} from the cache, {} workers\n", runner.simulated(),
                             runner.cached(), runner.workers());
    return 0;
}

// ---------------------------------------------------------------------------
// capacitance check
// ---------------------------------------------------------------------------
std::map<std::string, PinCapacitance> written_capacitance(const std::string& path, const std::string& cell)
{
    const auto library = liberty::parse_file(path);
    for (const auto* group : library.groups("cell")) {
        if (group->arg() != cell)
            continue;
        std::map<std::string, PinCapacitance> result;
        for (const auto* pin : group->groups("pin")) {
            const auto* direction = pin->find("direction");
            if (!direction || direction->values.at(0).text != "input")
                continue;
            const auto* rise = pin->find("rise_capacitance");
            const auto* fall = pin->find("fall_capacitance");
            if (!rise || !fall)
                throw std::runtime_error(fmt::format("{}: input {} has no rise and fall capacitance", path,
                                                     pin->arg()));
            result[pin->arg()] = {liberty::to_number(rise->values.at(0), path),
                                  liberty::to_number(fall->values.at(0), path)};
        }
        return result;
    }
    throw std::runtime_error(fmt::format("{} holds no cell {}", path, cell));
}

int run_capacitance_check(const CharacteriseOptions& options, double bound, const std::string& out)
{
    RunInputs inputs(options);
    const auto& corner = inputs.corner;
    const auto& setups = inputs.setups;
    auto& runner = inputs.runner;

    std::vector<RcSweep> sweeps;
    std::vector<Job> jobs;
    for (const auto& setup : setups) {
        sweeps.push_back(make_rc_sweep(setup.description, corner, setup.setting, setup.ports));
        sweeps.back().job.cache = setup.cache;
        sweeps.back().job.cell = setup.description.name;
        sweeps.back().job.arc = "RC capacitance";
        jobs.push_back(sweeps.back().job);
    }
    const auto results = runner.run(jobs);

    std::string report = fmt::format("# Pin capacitance, second method\n\nWritten by `make check` at commit {}. Each "
                                     "input is stepped through {} kohm, and C = t50 / (R ln 2) is held to the "
                                     "written charge-over-swing value within {:.0f}%.\n\n",
                                     options.commit, rc_resistance / 1e3, 100.0 * bound);
    std::size_t failures = 0;
    for (std::size_t index = 0; index < setups.size(); ++index) {
        const auto& name = setups[index].description.name;
        const auto second = read_rc_sweep(sweeps[index], results[index], corner);
        const auto written = written_capacitance(options.out + "/" + name + "/" + corner.name + ".lib", name);
        const auto comparison = compare_capacitance(written, second, bound);
        report += fmt::format("## {}\n\n", name);
        for (const auto& line : comparison.lines)
            report += "- " + line + "\n";
        for (const auto& failure : comparison.failures) {
            report += "- FAIL " + failure + "\n";
            std::cerr << "capacitance check: " << name << " " << failure << "\n";
        }
        report += "\n";
        failures += comparison.failures.size();
    }
    write_file(out, report);
    std::cout << report;
    return failures ? 1 : 0;
}

// ---------------------------------------------------------------------------
// constraint recheck
// ---------------------------------------------------------------------------
int run_constraint_check(const CharacteriseOptions& options, const std::string& out, bool full)
{
    RunInputs inputs(options);
    std::vector<RecheckCell> cells;
    for (const auto& setup : inputs.setups) {
        const auto folder = options.out + "/" + setup.description.name + "/" + inputs.corner.name;
        cells.push_back({setup.description, setup.setting, setup.ports, setup.cache, folder + ".lib",
                         folder + ".json"});
    }
    return run_recheck(cells, inputs.corner, inputs.runner, options.command, options.commit, out, std::cout,
                       std::cerr, full ? RecheckMode::full : RecheckMode::ci);
}

// ---------------------------------------------------------------------------
// merge
// ---------------------------------------------------------------------------
int run_merge(const std::string& name, const std::vector<std::string>& inputs, const std::string& out,
              const std::string& command, const std::string& commit)
{
    std::vector<liberty::Group> libraries;
    for (const auto& path : inputs)
        libraries.push_back(liberty::parse_file(path));
    const auto merged = liberty::merge_libraries(libraries, name);
    write_file(out, generated_banner(command, commit) + liberty::print(merged));
    std::cout << fmt::format("merged {} libraries into {}\n", inputs.size(), out);
    return 0;
}

// ---------------------------------------------------------------------------
// pending
// ---------------------------------------------------------------------------
int run_pending(const std::string& list, const std::vector<std::string>& results)
{
    const auto rows = parse_pending(read_text(list), list);
    std::vector<LeftOut> left_out;
    std::vector<std::string> written;
    for (const auto& path : results)
        collect_results(nlohmann::json::parse(read_text(path)), path, written, left_out);
    const auto problems = check_pending(rows, left_out, written);
    for (const auto& problem : problems)
        std::cerr << list << ": " << problem << "\n";
    std::cout << fmt::format("{}: {} rows, {} arcs and tables written, {} left out, {} problems\n", list, rows.size(),
                             written.size(), left_out.size(), problems.size());
    return problems.empty() ? 0 : 1;
}

// a finite number above zero, the whole text read
std::optional<double> positive_number(const std::string& text)
{
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front())))
        return std::nullopt;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value) || !(value > 0.0))
        return std::nullopt;
    return value;
}

void add_run_options(CLI::App* command, CharacteriseOptions& options)
{
    command->add_option("--corner", options.corner)->required();
    command->add_option("--models", options.models)->required();
    command->add_option("--section", options.section);
    command->add_option("--netlists", options.netlists);
    command->add_option("--extracted", options.extracted);
    command->add_option("--decks", options.decks);
    command->add_option("--runs", options.runs);
    command->add_option("--cache", options.cache);
    command->add_option("--workers", options.workers);
    command->add_option("--commit", options.commit);
    command->add_option("descriptions", options.descriptions)->required();
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"nodelle: characterisation of sky130_fd_sc_hd sequential cells"};
    app.require_subcommand(1);

    std::string corner_name = "tt", liberty_path, lef_path, corner_out;
    std::vector<std::string> corner_cells;
    auto* corner = app.add_subcommand("corner", "read the corner definition from the kit header");
    corner->add_option("--name", corner_name);
    corner->add_option("--liberty", liberty_path)->required();
    corner->add_option("--lef", lef_path)->required();
    corner->add_option("--out", corner_out)->required();
    corner->add_option("descriptions", corner_cells)->required();

    std::string spice, netlist_cell, netlist_out;
    auto* netlist = app.add_subcommand("netlist", "cut one cell out of the kit SPICE");
    netlist->add_option("--spice", spice)->required();
    netlist->add_option("--cell", netlist_cell)->required();
    netlist->add_option("--out", netlist_out)->required();

    CharacteriseOptions options;
    auto* characterise_command = app.add_subcommand("characterise", "simulate the cells and write Liberty");
    add_run_options(characterise_command, options);
    characterise_command->add_option("--out", options.out);
    characterise_command->add_option("--command", options.command);
    characterise_command->add_option("--kit-liberty", options.kit_liberty);
    // one value an occurrence, so that the descriptions after them stay positional
    characterise_command
        ->add_option("--committed-constraints", options.committed,
                     "CELL=PATH: read the cell's constraint tables instead of searching them")
        ->allow_extra_args(false);
    characterise_command
        ->add_option("--committed", options.committed_cells,
                     "CELL=PATH: read the whole cell from its committed results instead of simulating it")
        ->allow_extra_args(false);
    characterise_command
        ->add_option("--research", options.research,
                     "CELL/CONSTRAINT/TABLE/I[/J]: search a committed grid point again and write its values")
        ->allow_extra_args(false);
    characterise_command
        ->add_option("--search-again", options.search_again,
                     "CELL/CONSTRAINT/TABLE/I[/J]: search a committed grid point again, within 1 ps of its values")
        ->allow_extra_args(false);
    characterise_command
        ->add_option_function<std::string>(
            "--search-step",
            [&options](const std::string& text) { options.search_step = *positive_number(text) * 1e-12; },
            "transient step of the constraint search in ps, rounded down to a power of two seconds, and its "
            "largest step unless --search-largest-step is given")
        ->type_name("PS")
        ->check(CLI::Validator(
            [](std::string& text) {
                return positive_number(text) ? std::string()
                                             : fmt::format("search step '{}' is not a positive number of ps", text);
            },
            "", "positive picoseconds"));
    characterise_command
        ->add_option_function<std::string>(
            "--search-largest-step",
            [&options](const std::string& text) { options.search_largest_step = *positive_number(text) * 1e-12; },
            "largest transient step of the constraint search in ps, rounded down to a power of two seconds, "
            "no less than the search step")
        ->type_name("PS")
        ->check(CLI::Validator(
            [](std::string& text) {
                return positive_number(text)
                           ? std::string()
                           : fmt::format("search largest step '{}' is not a positive number of ps", text);
            },
            "", "positive picoseconds"));
    characterise_command
        ->add_option_function<std::string>(
            "--search-trtol",
            [&options](const std::string& text) { options.search_trtol = *positive_number(text); },
            "truncation-error factor of the constraint search's transients (ngspice TRTOL)")
        ->type_name("FACTOR")
        ->check(CLI::Validator(
            [](std::string& text) {
                return positive_number(text) ? std::string()
                                             : fmt::format("search trtol '{}' is not a positive number", text);
            },
            "", "positive factor"));

    CharacteriseOptions check_options;
    double check_bound = 0.20;
    std::string check_out = "build/checks/capacitance.md";
    auto* check = app.add_subcommand("check-capacitance", "second measure of pin capacitance by RC delay");
    add_run_options(check, check_options);
    check->add_option("--cells", check_options.out);
    check->add_option("--bound", check_bound);
    check->add_option("--out", check_out);

    CharacteriseOptions recheck_options;
    recheck_options.command = "make check";
    std::string recheck_out = "build/checks/constraints.md";
    bool recheck_full = false;
    auto* recheck = app.add_subcommand("check-constraints", "recheck the written constraint tables at +3 and -3 ps");
    add_run_options(recheck, recheck_options);
    recheck->add_option("--cells", recheck_options.out);
    recheck->add_option("--out", recheck_out);
    recheck->add_flag("--full", recheck_full, "every grid point and refinement centre, not the CI sample");

    std::string merge_name, merge_out, merge_command = "make lib", merge_commit = "unknown";
    std::vector<std::string> merge_inputs;
    auto* merge = app.add_subcommand("merge", "merge per-cell libraries");
    merge->add_option("--name", merge_name)->required();
    merge->add_option("--out", merge_out)->required();
    merge->add_option("--command", merge_command);
    merge->add_option("--commit", merge_commit);
    merge->add_option("inputs", merge_inputs)->required();

    ConstraintsReportOptions report_options;
    auto* report = app.add_subcommand("constraints-report", "write the constraints report from the run's results");
    report->add_option("--kit-liberty", report_options.kit_liberty)->required();
    report->add_option("--check", report_options.check)->required();
    report->add_option("--check-full", report_options.check_full)->required();
    report->add_option("--allow-missing-check", report_options.allow_missing,
                       "check or check-full, a recheck report that may be missing")
        ->allow_extra_args(false)
        ->check(CLI::IsMember({"check", "check-full"}));
    report->add_option("--command", report_options.command);
    report->add_option("--commit", report_options.commit);
    report->add_option("--out", report_options.out)->required();
    report->add_option("results", report_options.results)->required();

    std::string pending_list;
    std::vector<std::string> pending_results;
    auto* pending = app.add_subcommand("pending", "hold signoff/pending to the arcs left out");
    pending->add_option("--list", pending_list)->required();
    pending->add_option("results", pending_results)->required();

    CLI11_PARSE(app, argc, argv);

    try {
        if (corner->parsed())
            return run_corner(corner_name, liberty_path, lef_path, corner_cells, corner_out);
        if (netlist->parsed())
            return run_netlist(spice, netlist_cell, netlist_out);
        if (characterise_command->parsed())
            return run_characterise(options);
        if (check->parsed())
            return run_capacitance_check(check_options, check_bound, check_out);
        if (recheck->parsed()) {
            if (recheck_full)
                recheck_options.command = "make check-full";
            return run_constraint_check(recheck_options, recheck_out, recheck_full);
        }
        if (merge->parsed())
            return run_merge(merge_name, merge_inputs, merge_out, merge_command, merge_commit);
        if (pending->parsed())
            return run_pending(pending_list, pending_results);
        if (report->parsed())
            return run_constraints_report(report_options, std::cout, std::cerr);
    } catch (const std::exception& error) {
        std::cerr << "nodelle: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
