use std::path::{Path, PathBuf};
use std::process::ExitCode;

use oscell::frame::Frame;
use oscell::solve::{self, Backend, Limits, Proof};
use oscell::{cellviews, char, fault, layout, place, views};
use oscell::z3::Answer;

const USAGE: &str = "\
usage: oscell resolve CELL [--backend ilp|smt] [--jobs N] [--limit N] [--route-limit N] [--fallback-limit N] [--place-limit N] [--proof-limit N]
       oscell solve CELL [--proof-limit N]
       oscell route CELL [--backend ilp|smt] [--route-limit N]
       oscell write CELL
       oscell proof CELL
       oscell bound CELL
       oscell model CELL --sites N [--placement]
       oscell place CELL --sites N [--backend ilp|smt] [--place-limit N]
       oscell char CELL --corner NAME [--transients N] [--edges N] [--points N]
       oscell lib CORNER CELL...
       oscell views CELL
       oscell [COMMAND] --help
options: --root DIR (project root, default .), --kit NAME (default ihp-sg13g2)
Options may come before or after the command and CELL.";

const COMMANDS: [&str; 12] = ["resolve", "solve", "route", "write", "proof", "bound", "place", "model", "char", "char-pick", "lib", "views"];

struct Arguments {
    command: String,
    cell: String,
    root: PathBuf,
    kit: String,
    backend: Backend,
    jobs: usize,
    search_limit: Option<u64>,
    route_limit: Option<u64>,
    fallback_limit: Option<u64>,
    place_limit: Option<u64>,
    proof_limit: Option<u64>,
    sites: Option<i64>,
    placement: bool,
    metal2: bool,
    corner: Option<String>,
    char_limits: char::Limits,
    rest: Vec<String>,
}

enum Request {
    Help,
    Run(Arguments),
}

fn count(option: &str, value: &str) -> Result<u64, String> {
    value.parse().map_err(|_| format!("{option} needs a count, not '{value}'"))
}

fn parse(words: Vec<String>) -> Result<Request, String> {
    if words.iter().any(|word| word == "--help" || word == "-h") {
        return Ok(Request::Help);
    }
    let mut arguments = Arguments { command: String::new(), cell: String::new(), root: PathBuf::from("."), kit: "ihp-sg13g2".into(), backend: solve::DEFAULT_BACKEND, jobs: 1, search_limit: None, route_limit: None, fallback_limit: None, place_limit: None, proof_limit: None, sites: None, placement: false, metal2: false, corner: None, char_limits: char::Limits::default(), rest: Vec::new() };

    // OPTIONS AND PLAIN WORDS
    let mut plain = Vec::new();
    let mut words = words.into_iter().peekable();
    while let Some(word) = words.next() {
        if !word.starts_with('-') {
            plain.push(word);
            continue;
        }

        // The next option is never taken as a value, so that a value left out is reported
        // as missing. A count such as -5 is still taken and then refused as a count.
        let mut value = || words.next_if(|next| !next.starts_with("--")).ok_or_else(|| format!("{word} needs a value"));
        match word.as_str() {
            "--placement" => arguments.placement = true,
            "--metal2" => arguments.metal2 = true,
            "--root" => arguments.root = PathBuf::from(value()?),
            "--kit" => arguments.kit = value()?,
            "--backend" => arguments.backend = Backend::parse(&value()?)?,
            "--jobs" => arguments.jobs = (count(&word, &value()?)? as usize).max(1),
            "--limit" => arguments.search_limit = Some(count(&word, &value()?)?),
            "--route-limit" => arguments.route_limit = Some(count(&word, &value()?)?),
            "--fallback-limit" => arguments.fallback_limit = Some(count(&word, &value()?)?),
            "--place-limit" => arguments.place_limit = Some(count(&word, &value()?)?),
            "--proof-limit" => arguments.proof_limit = Some(count(&word, &value()?)?),
            "--sites" => arguments.sites = Some(count(&word, &value()?)? as i64),
            "--corner" => arguments.corner = Some(value()?),
            "--transients" => arguments.char_limits.transients = count(&word, &value()?)? as usize,
            "--edges" => arguments.char_limits.edges = count(&word, &value()?)? as usize,
            "--points" => arguments.char_limits.points = count(&word, &value()?)? as usize,
            _ => return Err(format!("unknown option '{word}'")),
        }
    }

    // COMMAND, CELL AND THE REST
    let mut plain = plain.into_iter();
    arguments.command = plain.next().ok_or("missing command")?;
    if !COMMANDS.contains(&arguments.command.as_str()) {
        return Err(format!("unknown command '{}'", arguments.command));
    }
    let needed = if arguments.command == "lib" { "a corner and its cells" } else { "a cell" };
    arguments.cell = plain.next().ok_or_else(|| format!("{} needs {needed}", arguments.command))?;
    arguments.rest = plain.collect();
    if arguments.command == "lib" && arguments.rest.is_empty() {
        return Err(format!("lib needs {needed}"));
    }
    if arguments.command != "lib" && !arguments.rest.is_empty() {
        return Err(format!("unexpected '{}'", arguments.rest.join(" ")));
    }
    Ok(Request::Run(arguments))
}

fn write(root: &Path, cell: &str, kit: &str) -> Result<(), String> {
    let setup = solve::load(root, cell, kit)?;
    let solution = solve::read_solution_file(root, cell)?;
    let frame = solve::frame_of(&setup, solution.sites, solution.metal2, &solution.placement)?;
    let shapes = layout::build(&setup.problem, &setup.rules, &setup.template, &frame, &solution)?;
    views::write_gds(&shapes, &root.join(format!("build/gds/{cell}.gds")))?;
    views::write_lef(&shapes, &setup.problem, &setup.template.site, &root.join(format!("build/lef/{cell}.lef")), &format!("oscell write {cell}"))?;
    println!("{cell}: wrote build/gds/{cell}.gds and build/lef/{cell}.lef, {} x {} nm", shapes.width, shapes.height);
    Ok(())
}

fn report_layout(cell: &str, replayed: &solve::Replayed) {
    let solution = &replayed.solution;
    let best = if solution.optimal { "optimal" } else { "best found within the count limit" };
    println!("{cell}: {} sites, Metal1 {} nm, Metal2 {} nm ({best})", solution.sites, solution.wire_length, solution.metal2_length);
    match &replayed.proof {
        Proof::Undecided(reason) => println!("{cell}: minimality UNDECIDED: {reason}"),
        _ => println!("{cell}: {} sites is impossible (count {})", solution.sites - 1, replayed.proof_count),
    }
}

fn run(arguments: Arguments) -> Result<ExitCode, String> {
    let (root, cell, kit) = (&arguments.root, arguments.cell.as_str(), arguments.kit.as_str());
    match arguments.command.as_str() {
        "resolve" => {
            let setup = solve::load(root, cell, kit)?;
            let mut limits = Limits::for_backend(arguments.backend);
            limits.search = arguments.search_limit.unwrap_or(limits.search);
            limits.route = arguments.route_limit.unwrap_or(limits.route);
            limits.fallback = arguments.fallback_limit.unwrap_or(limits.fallback);
            limits.place = arguments.place_limit.unwrap_or(limits.place);
            limits.proof = arguments.proof_limit.unwrap_or(limits.proof);
            let options = solve::Options { backend: arguments.backend, jobs: arguments.jobs, limits };
            let (report, replayed) = solve::resolve(&setup, &options)?;
            let unit = arguments.backend.unit();
            println!("{cell}: search took {} ({unit}) and {:.1} s", report.count, report.seconds);
            let Some(replayed) = replayed else {
                println!("{cell}: no routed layout up to {} sites; cells/{cell}/solve.txt is unchanged", report.widths.last().map_or(0, |outcome| outcome.sites));
                return Ok(ExitCode::SUCCESS);
            };
            report_layout(cell, &replayed);
            println!("{cell}: wrote cells/{cell}/solve.txt");

            // netlist faults of the cell carry their own record
            for patch in fault::patches(root, cell)? {
                let refreshed = fault::refresh(root, cell, kit, &options, &patch)?;
                println!(
                    "{cell}: {} searched on the patched copy ({} sites, count {} ({unit})) and written again",
                    patch.display(),
                    refreshed.sites,
                    refreshed.report.count
                );
            }
            Ok(ExitCode::SUCCESS)
        }
        "solve" => {
            let setup = solve::load(root, cell, kit)?;
            let replayed = solve::build(&setup, arguments.proof_limit)?;
            println!("{cell}: replayed cells/{cell}/solve.txt, count {}", replayed.count);
            report_layout(cell, &replayed);
            Ok(ExitCode::SUCCESS)
        }
        "route" => {
            let setup = solve::load(root, cell, kit)?;
            let limit = arguments.route_limit.unwrap_or(Limits::for_backend(arguments.backend).route);
            let (outcome, count) = solve::route_recorded(&setup, arguments.backend, limit)?;
            let unit = arguments.backend.unit();
            match outcome {
                oscell::route::Outcome::Routed(routing) => println!(
                    "{cell}: {}: routed{}, cost {}, Metal1 {} nm, Metal2 {} nm{}, count {count} ({unit})",
                    arguments.backend.name(),
                    if routing.hinted { " from a negotiated hint" } else { "" },
                    routing.cost,
                    routing.wire_length,
                    routing.metal2_length,
                    if routing.optimal { ", optimal" } else { "" }
                ),
                oscell::route::Outcome::Unroutable => println!("{cell}: {}: unroutable, count {count} ({unit})", arguments.backend.name()),
                oscell::route::Outcome::Refused(reason) => println!("{cell}: refused while its model was built: {reason}"),
                oscell::route::Outcome::Undecided(reason) => println!("{cell}: {}: undecided ({reason}), count {count} ({unit})", arguments.backend.name()),
            }
            Ok(ExitCode::SUCCESS)
        }
        "write" => {
            write(root, cell, kit)?;
            Ok(ExitCode::SUCCESS)
        }
        "proof" => {
            let path = solve::build_dir(root, cell).join("proof.txt");
            let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
            print!("{cell}: {text}");
            if text.starts_with("proved") {
                return Ok(ExitCode::SUCCESS);
            }
            // an undecided proof fails unless signoff/pending lists it
            let pending = std::fs::read_to_string(root.join("signoff/pending")).unwrap_or_default();
            let key = format!("minimal:{cell}");
            if pending.lines().any(|line| line.split_whitespace().next() == Some(key.as_str())) {
                println!("{cell}: listed miss, {key} in signoff/pending");
                Ok(ExitCode::SUCCESS)
            } else {
                println!("{cell}: minimality not proved and {key} is not in signoff/pending");
                Ok(ExitCode::FAILURE)
            }
        }
        "bound" => {
            let setup = solve::load(root, cell, kit)?;
            println!("{}", solve::lower_bound(&setup));
            Ok(ExitCode::SUCCESS)
        }
        "place" => {
            let setup = solve::load(root, cell, kit)?;
            let sites = arguments.sites.ok_or("place needs --sites")?;
            let limit = arguments.place_limit.unwrap_or(solve::Limits::for_backend(arguments.backend).place);
            let alone = solve::place_alone(&setup, sites, arguments.backend, limit)?;
            let (answer, count) = (&alone.answer, alone.count);
            let verdict = match answer {
                Answer::Sat if alone.by_trail => format!("a placement by trails in {} nodes", alone.nodes),
                Answer::Sat => "a placement".to_string(),
                Answer::Unsat => "no placement".to_string(),
                Answer::Unknown(reason) => format!("undecided ({reason})"),
            };
            println!("{cell}: {sites} sites: {verdict}, count {count} ({})", arguments.backend.unit());
            Ok(if matches!(answer, Answer::Unknown(_)) { ExitCode::FAILURE } else { ExitCode::SUCCESS })
        }
        "model" => {
            let setup = solve::load(root, cell, kit)?;
            let sites = arguments.sites.ok_or("model needs --sites")?;
            let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false)?;
            let written = place::write(&setup.problem, &frame, setup.template.site_width, arguments.placement, !arguments.placement, false, arguments.placement);
            print!("{}(check-sat)\n", written.text);
            Ok(ExitCode::SUCCESS)
        }
        "char" => {
            let corner = arguments.corner.as_deref().ok_or("char needs --corner")?;
            let summary = char::characterise(root, cell, corner, kit, arguments.char_limits)?;
            println!(
                "{cell}: characterised at {corner}: {} transients, {} edges, {} points, {:.1} s of ngspice, grid windows of {:.0} ohm and steps of {:.0} ohm by load; state check of {} states at {} grid points in {} more transients, {} states added",
                summary.transients, summary.edges, summary.points, summary.seconds, summary.windows.settle_ohms, summary.windows.step_ohms, summary.check.states, summary.check.points, summary.check_transients, summary.check.added
            );
            Ok(ExitCode::SUCCESS)
        }
        "char-pick" => {
            let corner = arguments.corner.as_deref().ok_or("char-pick needs --corner")?;
            char::pick(root, corner, cell)?;
            Ok(ExitCode::SUCCESS)
        }
        "lib" => {
            char::write_library(root, cell, &arguments.rest)?;
            println!("wrote build/lib/osc_{cell}.lib and build/lib/osc_{cell}.states");
            Ok(ExitCode::SUCCESS)
        }
        "views" => {
            cellviews::write_views(root, cell)?;
            println!("{cell}: wrote build/verilog/{cell}.v and build/doc/datasheets/{cell}.md");
            Ok(ExitCode::SUCCESS)
        }
        other => Err(format!("unknown command '{other}'")),
    }
}

fn main() -> ExitCode {
    let words: Vec<String> = std::env::args().skip(1).collect();

    let arguments = match parse(words) {
        Ok(Request::Help) => {
            println!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Ok(Request::Run(arguments)) => arguments,
        Err(reason) => {
            // reason last, where a log read from its end shows it
            eprintln!("{USAGE}\noscell: {reason}");
            return ExitCode::from(2);
        }
    };
    match run(arguments) {
        Ok(code) => code,
        Err(message) => {
            eprintln!("oscell: {message}");
            ExitCode::from(2)
        }
    }
}
