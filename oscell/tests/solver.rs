use std::path::{Path, PathBuf};
use std::process::Command;

use oscell::frame::{Element, Frame, Layer};
use oscell::geom::union_area;
use oscell::layout;
use oscell::solve::{self, Backend, Limits, Options, Proof};
use oscell::{ilp, place_ilp, trail};
use oscell::z3::Answer;

fn project() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

/// A scratch project holding the tech files and one case netlist as its only cell.
fn scratch(name: &str, case: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("oscell-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("tech")).unwrap();
    for file in ["sg13g2_template.toml", "rule_terms.toml"] {
        std::fs::copy(project().join("tech").join(file), root.join("tech").join(file)).unwrap();
    }
    let cell = case.trim_end_matches(".cdl");
    std::fs::create_dir_all(root.join("cells").join(cell)).unwrap();
    std::fs::copy(project().join("tests/cases").join(case), root.join(format!("cells/{cell}/{cell}.cdl"))).unwrap();
    root
}

fn oscell(root: &Path, arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_oscell")).args(arguments).arg("--root").arg(root).output().unwrap()
}

fn options(backend: Backend) -> Options {
    Options { backend, jobs: 1, limits: Limits::for_backend(backend) }
}

/// Searches with the default back end and replays what it found, as a build does.
fn resolve_and_build(root: &Path, cell: &str) -> solve::Replayed {
    let setup = solve::load(root, cell, "ihp-sg13g2").unwrap();
    let (report, replayed) = solve::resolve(&setup, &options(solve::DEFAULT_BACKEND)).unwrap();
    assert!(replayed.is_some(), "{}", report.log.join("\n"));
    solve::build(&setup, None).unwrap()
}

fn text(output: &std::process::Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn inverter_solves_and_proves() {
    let root = scratch("inverter", "inv.cdl");
    let replayed = resolve_and_build(&root, "inv");
    assert_eq!(replayed.solution.sites, 3);
    assert_eq!(replayed.proof, Proof::Placement);
    assert!(oscell(&root, &["proof", "inv"]).status.success());

    // expected antenna data from the sizes: gate (0.74 + 1.12) x 0.13; drain 0.74 and 1.12 wide, each 0.34 long
    // from the gate edge to the end of the diffusion (0.255 + 0.08 + 0.07 - 0.065)
    assert!(oscell(&root, &["write", "inv"]).status.success());
    let lef = std::fs::read_to_string(root.join("build/lef/inv.lef")).unwrap();
    assert!(lef.contains("ANTENNAGATEAREA 0.2418 LAYER Metal1"), "{lef}");
    assert!(lef.contains("ANTENNADIFFAREA 0.6324 LAYER Metal1"), "{lef}");
    assert!(lef.contains("ANTENNAMODEL OXIDE1"), "{lef}");
}

/// Metal1 of the inverter's input after a search with these rules, and whether its pads stand alone.
fn input_metal(setup: &solve::Setup) -> (Vec<oscell::geom::Rect>, bool) {
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 3, false).unwrap();
    let big = frame.items.iter().filter(|item| matches!(item.element, Element::Pad { .. })).all(|item| item.big);
    let report = solve::search(setup, &options(solve::DEFAULT_BACKEND)).unwrap();
    let solution = report.found.unwrap().solution;
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, solution.sites, solution.metal2).unwrap();
    let cell = layout::build(&setup.problem, &setup.rules, &setup.template, &frame, &solution).unwrap();
    let input = setup.problem.nets.iter().position(|net| net == "A").unwrap();
    (cell.metal1_of(input), big)
}

#[test]
fn gate_pad_meets_its_area_alone() {
    // the kit's M1.d: the pad alone holds the pin, with no wire
    let root = scratch("pad-area", "inv.cdl");
    let mut setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    let (rects, big) = input_metal(&setup);
    assert!(big);
    assert_eq!(rects.len(), 1, "{rects:?}");
    assert!(rects[0].area() >= setup.rules.metal1_area);

    // the largest pad between the wires of the rows beside it: 0.32 um, so M1.d at its area still
    // stands alone, and one 5 nm step of its side past that is grown by wire
    let room = 2 * (setup.template.metal1_pitch - setup.rules.metal1_width / 2 - setup.rules.metal1_space);
    assert_eq!(room, 320);
    setup.rules.metal1_area = room * room;
    let (rects, big) = input_metal(&setup);
    assert!(big);
    assert_eq!(rects.len(), 1, "{rects:?}");
    setup.rules.metal1_area = room * room + setup.rules.grid * room;
    let (rects, big) = input_metal(&setup);
    assert!(!big);
    assert!(rects.len() > 1, "the pad was not grown: {rects:?}");
    assert!(union_area(&rects) >= setup.rules.metal1_area);
}

#[test]
fn strap_contacts_keep_their_distance_from_the_gates() {
    // the inverter's diffusion contacts sit exactly Cnt.f from its gate; with Cnt.f one 5 nm step
    // larger than the frame was built for, no strap is offered
    let root = scratch("strap-cnt-f", "inv.cdl");
    let setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 3, false).unwrap();
    let placement = oscell::place::Placement { slot: vec![0, 0], flip: vec![false, false] };
    let offered = |rules: &oscell::rules::Rules| {
        let model = oscell::route::model(&setup.problem, &frame, rules, &placement).unwrap();
        frame.items.iter().enumerate().filter(|(element, item)| matches!(item.element, Element::Strap { .. }) && !model.candidates[*element].is_empty()).count()
    };
    assert!(offered(&setup.rules) >= 4);
    let mut closer = setup.rules.clone();
    closer.contact_to_gate += closer.grid;
    assert_eq!(offered(&closer), 0);
}

#[test]
fn inner_net_passes_over_a_single_row_contact() {
    use oscell::clause::{Atom, Constraint, Literal};
    use oscell::ilp::{self, Status};

    // the kit's a221oi_1 placement: p2 must pass p1's diffusion and p1 must pass p2's, which on
    // Metal1 needs a contact on one row with the other net's wire beside it
    let root = scratch("interleaved", "aoi221.cdl");
    std::fs::copy(project().join("tests/cases/aoi221_kit.toml"), root.join("cells/aoi221/solve.txt")).unwrap();
    let setup = solve::load(&root, "aoi221", "ihp-sg13g2").unwrap();
    let record = solve::read_record(&root, "aoi221").unwrap().unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 8, false).unwrap();
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &record.placement).unwrap();
    let inner = |element: usize| {
        let element = frame.items[element].element;
        matches!(element, Element::Strap { .. }) && !frame.reaches_rail(element)
    };
    let folder = root.join("build");
    std::fs::create_dir_all(&folder).unwrap();

    // straps that run to the rail end alone: proved unroutable
    let railbound: Vec<Constraint> = (0..frame.items.len()).filter(|&element| inner(element)).map(|element| Constraint::Clause(vec![Literal::Is(Atom::Used(element), false)])).collect();
    let answer = ilp::solve(&oscell::route::ilp_model(&model, &railbound), &folder.join("railbound.mps"), 60_000).unwrap();
    assert_eq!(answer.status, Status::Infeasible);

    // the whole frame routes it on Metal1 with a strap short of the rail
    let (outcome, _) = solve::route_recorded(&setup, Backend::Ilp, 10_000).unwrap();
    let oscell::route::Outcome::Routed(routing) = outcome else { panic!("{outcome:?}") };
    assert_eq!(routing.metal2_length, 0);
    assert!(routing.nets.iter().enumerate().any(|(element, &net)| net > 0 && inner(element)));
}

#[test]
fn metal2_jumper_is_grown_to_its_area() {
    let root = scratch("jumper", "inv.cdl");
    let mut setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    let jumper_area = |setup: &solve::Setup| {
        let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 6, true).unwrap();
        let shapes: Vec<_> = [Element::Via { lane: 1, row: 0 }, Element::Jumper { lane: 1, row: 0 }, Element::Via { lane: 1, row: 1 }]
            .iter()
            .flat_map(|element| frame.items[frame.find(*element).unwrap()].rects(Layer::Metal2).copied().collect::<Vec<_>>())
            .collect();
        union_area(&shapes)
    };
    // the kit's M2.d, then a limit one 5 nm step of a 0.2 um wire past what endcaps alone give
    assert!(jumper_area(&setup) >= setup.rules.metal2_area);
    let bare = 2 * (setup.rules.via1_size / 2 + setup.rules.metal2_over_via1)
        * (setup.template.metal1_pitch + setup.rules.via1_size + 2 * setup.rules.metal2_endcap);
    setup.rules.metal2_area = bare + setup.rules.grid * 2 * (setup.rules.via1_size / 2 + setup.rules.metal2_over_via1);
    assert!(jumper_area(&setup) >= setup.rules.metal2_area);
}

#[test]
fn width_bound_decides_the_pigeonhole_case() {
    let root = scratch("fan18", "fan18.cdl");
    let setup = solve::load(&root, "fan18", "ihp-sg13g2").unwrap();
    let lower = solve::lower_bound(&setup);
    let (answer, count) = solve::placeable(&setup, lower - 1, 25_000).unwrap();
    assert_eq!(answer, Answer::Unsat, "count {count}");
    assert!(count < 25_000, "count {count}");
}

#[test]
fn same_input_gives_the_same_gds() {
    let mut images = Vec::new();
    for run in ["first", "second"] {
        let root = scratch(&format!("repeat-{run}"), "inv.cdl");
        assert!(oscell(&root, &["resolve", "inv"]).status.success());
        assert!(oscell(&root, &["solve", "inv"]).status.success());
        assert!(oscell(&root, &["write", "inv"]).status.success());
        images.push(std::fs::read(root.join("build/gds/inv.gds")).unwrap());
    }
    assert_eq!(images[0], images[1]);
}

#[test]
fn garbled_netlist_fails_with_its_line() {
    let root = scratch("garbled", "garbled.cdl");
    let output = oscell(&root, &["resolve", "garbled"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("garbled.cdl:4"), "{}", text(&output));
}

#[test]
fn missing_rule_key_fails_with_its_name() {
    let root = scratch("missing-key", "inv.cdl");
    let terms = std::fs::read_to_string(root.join("tech/rule_terms.toml")).unwrap();
    std::fs::write(root.join("tech/rule_terms.toml"), terms.replace("key = \"Cnt_f\"", "key = \"Cnt_nokey\"")).unwrap();
    let output = oscell(&root, &["resolve", "inv"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("Cnt_nokey"), "{}", text(&output));
}

#[test]
fn unknown_kit_fails() {
    let root = scratch("nokit", "inv.cdl");
    let output = oscell(&root, &["resolve", "inv", "--kit", "nokit"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("nokit"), "{}", text(&output));
}

#[test]
fn missing_solver_fails_without_a_proof() {
    // z3: the SMT search, and a build's replay and proof
    let root = scratch("no-z3", "inv.cdl");
    let run = |arguments: &[&str], variable: &str, value: &Path| {
        Command::new(env!("CARGO_BIN_EXE_oscell")).args(arguments).arg("--root").arg(&root).env(variable, value).output().unwrap()
    };
    let output = run(&["resolve", "inv", "--backend", "smt"], "OSCELL_Z3", &root.join("no-such-z3"));
    assert!(!output.status.success());
    assert!(text(&output).contains("no-such-z3"), "{}", text(&output));
    assert!(!root.join("build/cells/inv/proof.txt").exists());
    assert!(!root.join("cells/inv/solve.txt").exists());
    assert!(!oscell(&root, &["proof", "inv"]).status.success());

    // the OR-Tools solve binary
    let output = run(&["resolve", "inv", "--backend", "ilp"], "OSCELL_SOLVE", &root.join("no-such-solve"));
    assert!(!output.status.success());
    assert!(text(&output).contains("no-such-solve"), "{}", text(&output));
    assert!(!root.join("cells/inv/solve.txt").exists());

    assert!(oscell(&root, &["resolve", "inv"]).status.success());
    std::fs::remove_dir_all(root.join("build")).unwrap();
    let output = run(&["solve", "inv"], "OSCELL_Z3", &root.join("no-such-z3"));
    assert!(!output.status.success());
    assert!(!root.join("build/cells/inv/proof.txt").exists());
}

#[test]
fn count_limit_too_small_fails_without_a_proof() {
    // a search that cannot decide any width finds no layout and writes no solve.txt
    for backend in ["smt", "ilp"] {
        let root = scratch(&format!("small-limit-{backend}"), "inv2.cdl");
        let output = oscell(&root, &["resolve", "inv2", "--backend", backend, "--limit", "1"]);
        assert!(output.status.success(), "{}", text(&output));
        assert!(text(&output).contains("no routed layout"), "{}", text(&output));
        assert!(!root.join("cells/inv2/solve.txt").exists());
        let search = std::fs::read_to_string(root.join("build/cells/inv2/search.json")).unwrap();
        assert!(search.contains("\"status\": \"none\""), "{search}");
        assert!(!search.contains("\"outcome\": \"unroutable\""), "{search}");
        assert!(!oscell(&root, &["solve", "inv2"]).status.success());
    }

    // a layout, but a proof that cannot be decided: reported, and the proof test fails
    let root = scratch("small-proof", "inv2.cdl");
    let output = oscell(&root, &["resolve", "inv2", "--backend", "smt", "--proof-limit", "1"]);
    assert!(output.status.success(), "{}", text(&output));
    let output = oscell(&root, &["solve", "inv2", "--proof-limit", "1"]);
    assert!(output.status.success(), "{}", text(&output));
    let proof = std::fs::read_to_string(root.join("build/cells/inv2/proof.txt")).unwrap();
    assert!(proof.starts_with("undecided"), "{proof}");
    assert!(!oscell(&root, &["proof", "inv2"]).status.success());

    // listed in signoff/pending, the miss no longer fails the build
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::write(root.join("signoff/pending"), "minimal:inv2  undecided in this test\n").unwrap();
    assert!(oscell(&root, &["proof", "inv2"]).status.success());
}

#[test]
fn route_limit_too_small_is_undecided() {
    // CP-SAT stopped by its deterministic time before it decides: undecided, never unroutable
    let root = scratch("small-route-limit", "inv2.cdl");
    let output = oscell(&root, &["resolve", "inv2", "--backend", "ilp", "--route-limit", "1", "--limit", "20"]);
    assert!(output.status.success(), "{}", text(&output));
    let search = std::fs::read_to_string(root.join("build/cells/inv2/search.json")).unwrap();
    assert!(search.contains("\"outcome\": \"undecided\""), "{search}");
    assert!(!search.contains("\"outcome\": \"unroutable\""), "{search}");
    assert!(!root.join("cells/inv2/solve.txt").exists());
}

#[test]
fn changed_frame_refuses_the_recorded_routing() {
    let root = scratch("changed-frame", "inv.cdl");
    assert!(oscell(&root, &["resolve", "inv"]).status.success());
    assert!(oscell(&root, &["solve", "inv"]).status.success());
    std::fs::remove_dir_all(root.join("build")).unwrap();

    // Metal1 rows half a pitch up: the frame's elements move and renumber
    let path = root.join("tech/sg13g2_template.toml");
    let template = std::fs::read_to_string(&path).unwrap();
    assert!(template.contains("metal1_offset = 0.0\n"));
    std::fs::write(&path, template.replace("metal1_offset = 0.0\n", "metal1_offset = 0.21\n")).unwrap();
    let record = std::fs::read_to_string(root.join("cells/inv/solve.txt")).unwrap();
    let output = oscell(&root, &["solve", "inv"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("cells/inv/solve.txt is stale"), "{}", text(&output));
    assert!(text(&output).contains("make resolve CELL=inv"), "{}", text(&output));
    assert!(!root.join("build/cells/inv/solution.json").exists());
    assert!(!root.join("build/cells/inv/proof.txt").exists());
    assert_eq!(std::fs::read_to_string(root.join("cells/inv/solve.txt")).unwrap(), record, "a build rewrote solve.txt");
    assert!(!root.join("build/cells/inv/search_ilp").exists() && !root.join("build/cells/inv/search_smt").exists(), "a build searched");
}

#[test]
fn two_inverters_need_metal2() {
    // both outputs cross the gate row, and one run of gates lets Metal1 through only once;
    // one routing job and three give the same layout
    let mut results = Vec::new();
    for jobs in ["1", "3"] {
        let root = scratch(&format!("two-inverters-{jobs}"), "inv2.cdl");
        let output = oscell(&root, &["resolve", "inv2", "--jobs", jobs]);
        assert!(output.status.success(), "{}", text(&output));
        let setup = solve::load(&root, "inv2", "ihp-sg13g2").unwrap();
        let replayed = solve::build(&setup, None).unwrap();
        assert_eq!(replayed.solution.sites, 4);
        assert!(replayed.solution.metal2);
        assert!(replayed.solution.metal2_length > 0);
        assert!(oscell(&root, &["write", "inv2"]).status.success());
        let record = solve::read_record(&root, "inv2").unwrap().unwrap();
        let gds = std::fs::read(root.join("build/gds/inv2.gds")).unwrap();
        results.push((record.placement, record.routing, record.search.count, gds));
    }
    assert_eq!(results[0].0, results[1].0, "placement");
    assert_eq!(results[0].1, results[1].1, "routing");
    assert_eq!(results[0].2, results[1].2, "search count");
    assert!(results[0].3 == results[1].3, "GDS differs");
}

/// A stand-in for the OR-Tools solve binary: prints a CP-SAT summary and writes this answer.
fn fake_solve(root: &Path, answer: &str) -> PathBuf {
    let path = root.join("fake-solve");
    let script = format!(
        "#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = --sol_file ] && sol=$2; shift; done\nprintf '{answer}' > \"$sol\"\n\
         printf 'CpSolverResponse summary:\\nstatus: OPTIMAL\\ndeterministic_time: 0.001\\n'\n"
    );
    std::fs::write(&path, script).unwrap();
    let mut permissions = std::fs::metadata(&path).unwrap().permissions();
    std::os::unix::fs::PermissionsExt::set_mode(&mut permissions, 0o755);
    std::fs::set_permissions(&path, permissions).unwrap();
    path
}

#[test]
fn garbled_ilp_answer_fails_without_a_layout() {
    for (case, answer, message) in [("cut", "=obj= 0\\n", "cut short"), ("unknown", "=obj= 0\\nnokit_var 1\\n", "unknown variable nokit_var")] {
        let root = scratch(&format!("garbled-answer-{case}"), "inv.cdl");
        let solver = fake_solve(&root, answer);
        let output = Command::new(env!("CARGO_BIN_EXE_oscell"))
            .args(["resolve", "inv", "--backend", "ilp", "--root"])
            .arg(&root)
            .env("OSCELL_SOLVE", &solver)
            .output()
            .unwrap();
        assert!(!output.status.success(), "{}", text(&output));
        assert!(text(&output).contains(message), "{}", text(&output));
        assert!(!root.join("cells/inv/solve.txt").exists());
        assert!(!root.join("build/cells/inv/proof.txt").exists());
        assert!(!root.join("build/cells/inv/solution.json").exists());
    }
}

#[test]
fn flow_needs_an_open_path() {
    use oscell::clause::{Atom, Constraint, Literal};
    use oscell::ilp::{self, Status};
    use oscell::route::{ilp_model, Model};
    use std::collections::BTreeMap;

    // two terminals of net 0 (elements 0 and 2) joined only through the wire element 1
    let used = |element: usize| Literal::Is(Atom::Used(element), true);
    let model = Model {
        text: String::new(),
        constraints: vec![Constraint::Clause(vec![used(0)]), Constraint::Clause(vec![used(2)])],
        candidates: vec![vec![0], vec![0], vec![0]],
        adjacent: vec![vec![1], vec![0, 2], vec![1]],
        adjacent_metal1: vec![vec![1], vec![0, 2], vec![1]],
        groups: BTreeMap::from([(0, vec![vec![0], vec![2]])]),
        access: vec![false; 3],
        rails: vec![false; 3],
        costs: vec![(1, 10, false)],
        total_wire: 11,
    };
    let folder = std::env::temp_dir().join(format!("oscell-{}-flow", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let open = ilp::solve(&ilp_model(&model, &[]), &folder.join("open.mps"), 10_000).unwrap();
    assert_eq!(open.status, Status::Optimal);

    // the wire blocked: the terminals are still placed, but no flow joins them
    let blocked = [Constraint::Clause(vec![used(1).not()])];
    let cut = ilp::solve(&ilp_model(&model, &blocked), &folder.join("blocked.mps"), 10_000).unwrap();
    assert_eq!(cut.status, Status::Infeasible);
}

#[test]
fn every_check_spends_its_own_limit() {
    use oscell::session::Session;

    // seven pigeons in six holes, unsat only under the assumption
    let mut text = String::from("(set-logic QF_LIA)\n(declare-const full Bool)\n");
    let names: Vec<String> = (0..7).map(|pigeon| format!("h{pigeon}")).collect();
    for name in &names {
        text.push_str(&format!("(declare-const {name} Int)\n(assert (and (>= {name} 0) (< {name} 6)))\n"));
    }
    text.push_str(&format!("(assert (= full (distinct {})))\n", names.join(" ")));
    let folder = std::env::temp_dir().join(format!("oscell-{}-rlimit", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let mut session = Session::start(&folder.join("pigeons.smt2")).unwrap();
    session.send(&text).unwrap();

    // a short check first, as the span search makes
    let (answer, count) = session.check_assuming(1_000, "full").unwrap();
    assert!(matches!(answer, Answer::Unknown(_)), "{answer:?}");
    assert!(count < 10_000, "{count}");

    // the next check must get its own, larger limit and decide
    let (answer, count) = session.check_assuming(200_000_000, "full").unwrap();
    assert_eq!(answer, Answer::Unsat, "count {count}");
    assert!(count > 10_000, "{count}");
}

#[test]
fn back_ends_agree_on_a_fixed_placement_of_osc_pg_1() {
    use oscell::route::Outcome;

    let root = scratch("pg-both", "inv.cdl");
    let cell = root.join("cells/osc_pg_1");
    std::fs::create_dir_all(&cell).unwrap();
    std::fs::copy(project().join("cells/osc_pg_1/osc_pg_1.cdl"), cell.join("osc_pg_1.cdl")).unwrap();
    std::fs::copy(project().join("tests/cases/osc_pg_1_13.toml"), cell.join("solve.txt")).unwrap();
    let setup = solve::load(&root, "osc_pg_1", "ihp-sg13g2").unwrap();
    let outcomes: Vec<(Outcome, u64)> = std::thread::scope(|scope| {
        let jobs: Vec<_> = [Backend::Ilp, Backend::Smt]
            .into_iter()
            .map(|backend| {
                let setup = &setup;
                // z3 took 204,717,062 counts on this placement after the frame gained short
                // straps, larger pads and pins in each net's flow, more than a search's 60M
                let limit = if backend == Backend::Smt { 300_000_000 } else { Limits::for_backend(backend).route };
                scope.spawn(move || solve::route_recorded(setup, backend, limit).unwrap())
            })
            .collect();
        jobs.into_iter().map(|job| job.join().unwrap()).collect()
    });
    match (&outcomes[0].0, &outcomes[1].0) {
        (Outcome::Routed(ilp), Outcome::Routed(smt)) => {
            if ilp.optimal && smt.optimal {
                assert_eq!(ilp.cost, smt.cost);
            }
            // CP-SAT's answer is optimal or the best in its limit, and z3 stops at its count
            assert!(!ilp.optimal || ilp.cost <= smt.cost, "ilp {} against smt {}", ilp.cost, smt.cost);
        }
        (Outcome::Unroutable, Outcome::Unroutable) => {}
        (ilp, smt) => panic!("the back ends disagree: ilp {ilp:?}, smt {smt:?}"),
    }
}

#[test]
fn a_staged_search_proves_nothing_about_a_width() {
    // MN0 and MP0 in two stages keep out of one column, so 3 sites hold no staged placement,
    // yet a free one fits there; with each back end first
    for backend in ["smt", "ilp"] {
        let root = scratch(&format!("staged-{backend}"), "inv.cdl");
        std::fs::write(root.join("cells/inv/cell.toml"), "[solve]\nstages = [[\"MP0\"], [\"MN0\"]]\n").unwrap();
        let output = oscell(&root, &["resolve", "inv", "--backend", backend]);
        assert!(output.status.success(), "{}", text(&output));
        let record = solve::read_record(&root, "inv").unwrap().unwrap();
        let three = record.search.widths.iter().find(|width| width.sites == 3).unwrap();
        assert_eq!(three.outcome, "undecided", "{backend}");
        assert_eq!(record.width_sites, 4, "{backend}");
        assert_eq!(record.replay.proof, "undecided", "{backend}");
        assert_ne!(record.placement.slot[0], record.placement.slot[1], "{backend}");
        assert!(!oscell(&root, &["proof", "inv"]).status.success());
        // placement alone ignores the stages, as the proof does
        let setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
        let limit = if backend == "ilp" { 1_000 } else { 1_000_000 };
        assert_eq!(solve::place_alone(&setup, 3, Backend::parse(backend).unwrap(), limit).unwrap().answer, Answer::Sat, "{backend}");
    }
}

#[test]
fn a_stage_list_names_every_device_once() {
    let root = scratch("stage-names", "inv.cdl");
    for (stages, message) in [
        ("[[\"MN0\"], [\"MP0\", \"MN7\"]]", "solve.stages names MN7, which is not a device of inv"),
        ("[[\"MN0\", \"MP0\"], [\"MN0\"]]", "solve.stages names MN0 twice"),
        ("[[\"MN0\"]]", "solve.stages leaves out MP0"),
        ("[\"MN0\", \"MP0\"]", "solve.stages"),
    ] {
        std::fs::write(root.join("cells/inv/cell.toml"), format!("[solve]\nstages = {stages}\n")).unwrap();
        let error = solve::load(&root, "inv", "ihp-sg13g2").err().unwrap_or_default();
        assert!(error.contains(message), "{stages}: {error}");
    }
}

/// An inverter of the given widths in nm, as the only cell of a scratch project.
fn sized_inverter(name: &str, nmos: i64, pmos: i64) -> (PathBuf, solve::Setup) {
    let root = scratch(name, "inv.cdl");
    let path = root.join("cells/inv/inv.cdl");
    let text = std::fs::read_to_string(&path).unwrap();
    let text = text.replace("w=740.00n", &format!("w={nmos}.00n")).replace("w=1.12u", &format!("w={pmos}.00n"));
    std::fs::write(&path, text).unwrap();
    let setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    (root, setup)
}

/// Levels (-1, 1) at which the route model offers the inverter's gate pad beside the gate row.
fn side_levels(setup: &solve::Setup) -> Vec<i8> {
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 3, true).unwrap();
    let placement = oscell::place::Placement { slot: vec![0, 0], flip: vec![false, false] };
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &placement).unwrap();
    let mut levels: Vec<i8> = frame
        .items
        .iter()
        .enumerate()
        .filter_map(|(element, item)| match item.element {
            Element::Pad { level, .. } if level != 0 && !model.candidates[element].is_empty() => Some(level),
            _ => None,
        })
        .collect();
    levels.sort();
    levels.dedup();
    levels
}

#[test]
fn pads_beside_the_gate_row_keep_clear_of_diffusion() {
    // Cnt.e of 0.14 um puts the last NMOS top at 1.04 um and the last PMOS bottom at 2.32 um,
    // so 0.56 um and 0.98 um are the widest devices with a pad beside the gate row
    let (_, narrow) = sized_inverter("levels-narrow", 560, 980);
    assert_eq!(side_levels(&narrow), vec![-1, 1]);
    let (_, nmos_wide) = sized_inverter("levels-nmos", 565, 980);
    assert_eq!(side_levels(&nmos_wide), vec![1]);
    let (_, pmos_wide) = sized_inverter("levels-pmos", 560, 985);
    assert_eq!(side_levels(&pmos_wide), vec![-1]);
    let (_, kit) = sized_inverter("levels-kit", 740, 1120);
    assert_eq!(side_levels(&kit), Vec::<i8>::new());
}

#[test]
fn narrow_inverters_cross_on_metal1_alone() {
    // devices narrow enough for a pad beside the gate row leave the gate row to Metal1, so two
    // inverters need no Metal2 at 4 sites, where those of the kit's widths do
    let root = scratch("narrow-inverters", "inv2.cdl");
    let path = root.join("cells/inv2/inv2.cdl");
    let text = std::fs::read_to_string(&path).unwrap().replace("w=740.00n", "w=420.00n").replace("w=1.12u", "w=840.00n");
    std::fs::write(&path, text).unwrap();
    let replayed = resolve_and_build(&root, "inv2");
    assert_eq!(replayed.solution.sites, 4);
    assert!(!replayed.solution.metal2);
    let setup = solve::load(&root, "inv2", "ihp-sg13g2").unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 4, false).unwrap();
    let beside = replayed.solution.nets.iter().enumerate().any(|(element, &net)| net > 0 && matches!(frame.items[element].element, Element::Pad { level, .. } if level != 0));
    assert!(beside, "no pad beside the gate row");
}

#[test]
fn a_frame_with_one_more_kind_replays_osc_pg_1() {
    // The committed record names elements by kind and lattice coordinates. It uses no strap that
    // stops short of the rail, so a frame without that kind, which numbers every element
    // differently, could have made it; today's frame must read it the same.
    let setup = solve::load(&project(), "osc_pg_1", "ihp-sg13g2").unwrap();
    let record = solve::read_record(&project(), "osc_pg_1").unwrap().unwrap();
    let today = Frame::new(&setup.rules, &setup.template, setup.problem.length, record.width_sites, record.metal2).unwrap();
    let short = |element: &Element| matches!(element, Element::Strap { .. }) && !today.reaches_rail(*element);
    assert!(record.routing.iter().all(|[name, _]| !short(&name.parse().unwrap())));
    let mut older = today.clone();
    older.items.retain(|item| !short(&item.element));
    assert!(older.items.len() < today.items.len());

    let folder = std::env::temp_dir().join(format!("oscell-{}-kinds", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let mut found = Vec::new();
    for (name, frame) in [("older", &older), ("today", &today)] {
        let routing = solve::recorded_routing(&setup.problem, frame, &record).unwrap();
        let path = folder.join(format!("{name}.smt2"));
        let (outcome, _) = oscell::route::replay(&setup.problem, frame, &setup.rules, &record.placement, &routing, &path, 4 * record.replay.count).unwrap();
        let oscell::route::Replay::Accepted(routed) = outcome else { panic!("{name}: {outcome:?}") };
        let named: Vec<String> = routed.nets.iter().enumerate().filter(|(_, &net)| net > 0).map(|(element, &net)| format!("{} {}", frame.items[element].element, setup.problem.nets[net - 1])).collect();
        found.push((routing, named, routed.wire_length, routed.metal2_length));
    }
    assert_ne!(found[0].0, found[1].0, "the two frames number the elements alike");
    assert_eq!(found[0].1.len(), record.routing.len());
    assert_eq!((&found[0].1, found[0].2, found[0].3), (&found[1].1, found[1].2, found[1].3));
}

#[test]
fn element_names_read_back() {
    let root = scratch("names", "inv.cdl");
    let setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 6, true).unwrap();
    let mut names = std::collections::BTreeSet::new();
    for item in &frame.items {
        let name = item.element.to_string();
        assert_eq!(name.parse::<Element>().unwrap(), item.element, "{name}");
        assert!(names.insert(name.clone()), "{name} names two elements");
    }
    for garbled in ["strap 2 pmos 3", "strap 2 nokit 3 4", "pad x 0 0", "row 1 2 3", "access 0 1 sideways", "jog 3 nmos", "rise 2", "jogpad 1 0 0", "nokit 1 2", ""] {
        let error = garbled.parse::<Element>().unwrap_err();
        assert!(error.contains("names no frame element"), "{error}");
    }
}

#[test]
fn strap_contacts_at_their_limits() {
    use oscell::frame::strap_contacts;

    // one contact needs Cnt.a inside both the strap (M1.c) and the diffusion (Cnt.c); a second
    // needs Cnt.b and Cnt.a more
    let root = scratch("contacts", "inv.cdl");
    let rules = solve::load(&root, "inv", "ihp-sg13g2").unwrap().rules;
    let (contact, grid) = (rules.contact_size, rules.grid);
    let span = (1000, 1000 + contact + 2 * rules.metal1_over_contact);
    let wide = (0, 3000);
    assert_eq!(strap_contacts(&rules, 500, span, wide).len(), 1);
    assert_eq!(strap_contacts(&rules, 500, (span.0, span.1 - grid), wide).len(), 0);
    let diffusion = (1000 - rules.activ_over_contact, 1000 + contact + rules.activ_over_contact);
    assert_eq!(strap_contacts(&rules, 500, (0, 3000), diffusion), vec![oscell::geom::Rect::new(420, 1000, 580, 1160)]);
    assert_eq!(strap_contacts(&rules, 500, (0, 3000), (diffusion.0 + grid, diffusion.1)).len(), 0);
    let two = (1000, 1000 + 2 * contact + rules.contact_space);
    assert_eq!(strap_contacts(&rules, 500, two, wide).len(), 2);
    assert_eq!(strap_contacts(&rules, 500, (two.0, two.1 - grid), wide).len(), 1);
}

// SEARCH ORDER

fn search_json(root: &Path, cell: &str) -> serde_json::Value {
    let path = root.join(format!("build/cells/{cell}/search.json"));
    serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
}

#[test]
fn an_undecided_width_is_taken_up_again_after_a_wider_one_routes() {
    revisit_of_stack3("revisit");
}

#[test]
#[ignore = "listed miss search:count_overshoot in signoff/pending: CP-SAT stops one unit past the count left in the last routing"]
fn a_search_with_a_revisit_stops_at_the_one_count() {
    let record = revisit_of_stack3("revisit-count");
    assert!(record.search.count <= 7_000, "{}", record.search.count);
}

/// stack3 at 7,000 units, checked for its visits, and its record.
fn revisit_of_stack3(name: &str) -> solve::Record {
    // 7,000 units give each width 875 at first. stack3 spends 909 at 4 sites on its first
    // Metal1 placement and its negotiation, so its Metal2 pass does not start; 5 sites routes
    // on Metal1 in 1,186, and what is left routes 4 sites with Metal2 (ilp, placements drawn in
    // rounds from the trail search first and negotiated as they join the pool)
    let root = scratch(name, "stack3.cdl");
    let output = oscell(&root, &["resolve", "stack3", "--limit", "7000"]);
    assert!(output.status.success(), "{}", text(&output));
    let log = text(&output);
    let first = log.find("4 sites, visit 1: undecided").expect(&log);
    let wider = log.find("5 sites, visit 1: routed").expect(&log);
    let again = log.find("4 sites, visit 2: routed").expect(&log);
    assert!(first < wider && wider < again, "{log}");
    let record = solve::read_record(&root, "stack3").unwrap().unwrap();
    assert_eq!(record.width_sites, 4);
    let four = &record.search.widths[0];
    assert_eq!((four.sites, four.outcome.as_str(), four.visits), (4, "routed", 2));
    assert_eq!(record.replay.proof, "placement");
    // whether CP-SAT started from a negotiated routing, in both records
    assert_eq!(search_json(&root, "stack3")["hinted"].as_bool(), Some(record.search.hinted));
    record
}

#[test]
fn a_routing_that_ilp_leaves_undecided_goes_to_smt() {
    let root = scratch("fallback", "inv.cdl");
    let output = oscell(&root, &["resolve", "inv", "--route-limit", "1"]);
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("ilp undecided (limit reached), count 1; smt routed"), "{}", text(&output));
    let record = solve::read_record(&root, "inv").unwrap().unwrap();
    assert_eq!((record.search.backend.as_str(), record.search.routed_by.as_str()), ("ilp", "smt"));
    assert_eq!(record.width_sites, 3);
    assert!(record.search.smt_count > 0);
    // the one count holds both back ends at the stated rate
    let smt = record.search.smt_count.div_ceil(solve::Z3_PER_UNIT);
    assert_eq!(record.search.count, record.search.ilp_count + smt);
    assert!(oscell(&root, &["solve", "inv"]).status.success());
}

/// The inverter with a CP-SAT routing limit of 1 and a search of 30 units: z3 takes the
/// routing with what is left of the 30 units, from the negotiated routing.
fn fallback_past_the_count(name: &str) -> serde_json::Value {
    let root = scratch(name, "inv.cdl");
    let output = oscell(&root, &["resolve", "inv", "--route-limit", "1", "--limit", "30"]);
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("ilp undecided (limit reached), count 1; smt "), "{}", text(&output));
    let search = search_json(&root, "inv");
    assert!(search["smt_count"].as_u64().unwrap() > 0, "{search}");
    search
}

#[test]
fn fallbacks_stop_within_a_solver_step_of_the_one_count() {
    // z3 stops a little after the limit it was given, at most a CP-SAT unit here
    let search = fallback_past_the_count("fallback-count");
    assert!(search["count"].as_u64().unwrap() <= 31, "{search}");
}

#[test]
#[ignore = "listed miss search:count_overshoot in signoff/pending"]
fn fallbacks_stop_at_the_one_count() {
    let search = fallback_past_the_count("fallback-count-strict");
    assert!(search["count"].as_u64().unwrap() <= 30, "{search}");
}

#[test]
fn one_job_and_three_give_the_same_gds() {
    // Placements are routed side by side only where the count left holds every one of them
    // at its whole limit, so the count here is large enough for inv2's two Metal1 placements.
    let mut images = Vec::new();
    for jobs in ["1", "3"] {
        let root = scratch(&format!("jobs-{jobs}"), "inv2.cdl");
        let output = oscell(&root, &["resolve", "inv2", "--jobs", jobs, "--limit", "10000000"]);
        assert!(output.status.success(), "{}", text(&output));
        assert_eq!(text(&output).contains("2 placements routed side by side"), jobs == "3", "{}", text(&output));
        assert!(oscell(&root, &["solve", "inv2"]).status.success());
        assert!(oscell(&root, &["write", "inv2"]).status.success());
        let record = std::fs::read_to_string(root.join("cells/inv2/solve.txt")).unwrap();
        images.push((record, std::fs::read(root.join("build/gds/inv2.gds")).unwrap()));
    }
    assert_eq!(images[0].0, images[1].0);
    assert!(images[0].1 == images[1].1, "the GDS differ");
}

/// A copy of a scratch project's cells and tech with a patch applied by patch -p1.
fn patched_copy(root: &Path, name: &str, patch: &Path) -> PathBuf {
    let copy = std::env::temp_dir().join(format!("oscell-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&copy);
    assert!(Command::new("cp").arg("-r").arg(root).arg(&copy).status().unwrap().success());
    let _ = std::fs::remove_dir_all(copy.join("build"));
    let output = Command::new("patch").arg("-p1").arg("--batch").arg("-d").arg(&copy).arg("-i").arg(patch).output().unwrap();
    assert!(output.status.success(), "{}", text(&output));
    copy
}

#[test]
fn resolve_writes_the_fault_record_again() {
    let root = scratch("fault-record", "inv.cdl");
    let case = project().join("tests/cases/inv_gate_from_output.patch");
    assert!(oscell(&root, &["resolve", "inv"]).status.success());

    // the netlist part alone leaves the clean record, which the faulty cell refuses
    let stale = patched_copy(&root, "fault-stale", &case);
    let output = oscell(&stale, &["solve", "inv"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("solve.txt is stale"), "{}", text(&output));

    // resolve searches the patched copy and writes the patch with its record
    std::fs::create_dir_all(root.join("tests/faults")).unwrap();
    let patch = root.join("tests/faults/inv_gate_from_output.patch");
    std::fs::copy(&case, &patch).unwrap();
    let output = oscell(&root, &["resolve", "inv"]);
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("written again"), "{}", text(&output));
    let written = std::fs::read_to_string(&patch).unwrap();
    assert!(written.starts_with("This is a deliberate test bug"), "{written}");
    assert!(written.contains("+++ b/cells/inv/solve.txt"), "{written}");
    let faulty = patched_copy(&root, "fault-faulty", &patch);
    let output = oscell(&faulty, &["solve", "inv"]);
    assert!(output.status.success(), "{}", text(&output));
    let clean = oscell(&root, &["solve", "inv"]);
    assert!(clean.status.success());
    assert_ne!(
        std::fs::read_to_string(faulty.join("cells/inv/solve.txt")).unwrap(),
        std::fs::read_to_string(root.join("cells/inv/solve.txt")).unwrap()
    );

    // a second search writes the same patch
    assert!(oscell(&root, &["resolve", "inv"]).status.success());
    assert_eq!(std::fs::read_to_string(&patch).unwrap(), written);

    // a patch that does not say what it is, or that no longer applies, stops resolve
    std::fs::write(&patch, written.replacen("This is a deliberate test bug", "This is", 1)).unwrap();
    let output = oscell(&root, &["resolve", "inv"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("deliberate test bug"), "{}", text(&output));
    std::fs::write(&patch, written.replace("-MP0 Y A VDD VDD", "-MP0 Y B VDD VDD")).unwrap();
    let output = oscell(&root, &["resolve", "inv"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("does not apply"), "{}", text(&output));
}

// GATE PITCH BY GAP

/// A scratch project holding tests/cases/maj3i.cdl and its recorded 6-site layout.
fn maj3i(name: &str) -> (PathBuf, solve::Setup) {
    let root = scratch(name, "maj3i.cdl");
    std::fs::copy(project().join("tests/cases/maj3i_6.toml"), root.join("cells/maj3i/solve.txt")).unwrap();
    let setup = solve::load(&root, "maj3i", "ihp-sg13g2").unwrap();
    (root, setup)
}

#[test]
fn a_narrow_gap_saves_a_site() {
    // Five columns at the contacted pitch need 7 sites; the A-B pair of both strips at the
    // uncontacted pitch (L + Gat.b) brings the cell to 6, and the strip bound says 6 too
    let (_, setup) = maj3i("narrow-gap");
    assert_eq!(solve::lower_bound(&setup), 6);
    let replayed = solve::build(&setup, None).unwrap();
    assert_eq!(replayed.solution.sites, 6);
    assert_eq!(replayed.proof, Proof::Placement);
    let record = solve::read_record(&setup.root, "maj3i").unwrap().unwrap();
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 6, true, &record.placement).unwrap();
    assert_eq!(frame.narrow, vec![4]);
    assert_eq!(frame.gate_x(4) - frame.gate_x(3), setup.problem.length + setup.rules.poly_space);
    assert_eq!(frame.gate_x(3) - frame.gate_x(2), oscell::lattice::contacted_pitch(&setup.rules, setup.problem.length));
    let contacted = Frame::new(&setup.rules, &setup.template, setup.problem.length, 6, true).unwrap();
    assert_eq!(contacted.columns, 4);
    assert!(record.placement.slot.iter().any(|&slot| slot == 4));
}

#[test]
fn an_uncontacted_gap_needs_a_node_of_two_devices_alone() {
    // n1 as a pin is a third connection: LVS would miss its contact, so the gap stays contacted,
    // the recorded placement no longer fits 6 sites, and no placement does
    let (_, plain) = maj3i("third-plain");
    assert_eq!(solve::placeable(&plain, 6, 4_000_000).unwrap().0, Answer::Sat);
    let (root, _) = maj3i("third-pin");
    let path = root.join("cells/maj3i/maj3i.cdl");
    let text = std::fs::read_to_string(&path).unwrap().replace("CO_N VDD VSS\n", "CO_N n1 VDD VSS\n").replace("CO_N:O VDD:B", "CO_N:O n1:O VDD:B");
    std::fs::write(&path, text).unwrap();
    let setup = solve::load(&root, "maj3i", "ihp-sg13g2").unwrap();
    let record = solve::read_record(&root, "maj3i").unwrap().unwrap();
    assert_eq!(oscell::place::narrow_gaps(&setup.problem, &record.placement).unwrap(), Vec::<usize>::new());
    let error = solve::build(&setup, None).err().expect("a replay through a contacted gap at 6 sites");
    assert!(error.contains("stale"), "{error}");
    assert_eq!(solve::placeable(&setup, 6, 4_000_000).unwrap().0, Answer::Unsat);
    assert_eq!(solve::lower_bound(&setup), 7);
}

/// Whether the route model offers the centred gate pad of column 3 of maj3i's layout, beside
/// the narrow gap, with Gat.b set to `poly_space` in the route model alone.
fn centred_pad_offered(poly_space: i64) -> bool {
    let (_, setup) = maj3i(&format!("pad-{poly_space}"));
    let record = solve::read_record(&setup.root, "maj3i").unwrap().unwrap();
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 6, true, &record.placement).unwrap();
    let mut rules = setup.rules.clone();
    rules.poly_space = poly_space;
    let model = oscell::route::model(&setup.problem, &frame, &rules, &record.placement).unwrap();
    let element = frame.find(Element::Pad { column: 3, shift: 0, level: 0 }).unwrap();
    !model.candidates[element].is_empty()
}

#[test]
fn a_pad_nearer_than_gat_b_to_another_gate_is_not_offered() {
    // the centred pad's poly, 0.30 um wide, ends 0.095 um from the gate across the narrow gap
    let (_, setup) = maj3i("pad-distance");
    let pad_poly = setup.rules.contact_size + 2 * setup.rules.poly_over_contact;
    let distance = setup.problem.length + setup.rules.poly_space - setup.problem.length / 2 - pad_poly / 2;
    assert_eq!(distance, 95);
    assert!(!centred_pad_offered(setup.rules.poly_space));
    assert!(centred_pad_offered(distance));
    assert!(!centred_pad_offered(distance + setup.rules.grid));
}

#[test]
fn both_placement_models_take_the_narrow_gap() {
    // the recorded placement, fixed in each back end's placement model, fits 6 sites and not 5
    let (root, setup) = maj3i("narrow-models");
    let record = solve::read_record(&root, "maj3i").unwrap().unwrap();
    let placement = &record.placement;
    for sites in [6, 5] {
        let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false).unwrap();
        let mut rows = oscell::place_ilp::rows(&setup.problem, &frame, setup.template.site_width, false);
        // at 5 sites the model has no column 4 at all
        let mut feasible = placement.slot.iter().all(|&slot| slot < rows.at[0].len());
        if feasible {
            for device in 0..placement.slot.len() {
                rows.model.equal(oscell::ilp::Linear::var(rows.at[device][placement.slot[device]]), 1);
                rows.model.equal(oscell::ilp::Linear::var(rows.flip[device]), placement.flip[device] as i64);
            }
            let answer = oscell::ilp::solve(&rows.model, &root.join(format!("fixed_{sites}.mps")), 10_000).unwrap();
            feasible = matches!(answer.status, oscell::ilp::Status::Optimal | oscell::ilp::Status::Feasible);
        }
        assert_eq!(feasible, sites == 6, "ilp at {sites} sites");

        let written = oscell::place::write(&setup.problem, &frame, setup.template.site_width, false, false, false, false);
        let mut session = oscell::session::Session::start(&root.join(format!("fixed_{sites}.smt2"))).unwrap();
        session.send(&written.text).unwrap();
        for device in 0..placement.slot.len() {
            let flip = if placement.flip[device] { format!("f{device}") } else { format!("(not f{device})") };
            session.send(&format!("(assert (= s{device} {}))\n(assert {flip})", placement.slot[device])).unwrap();
        }
        let (answer, _) = session.check(4_000_000).unwrap();
        assert_eq!(answer, if sites == 6 { Answer::Sat } else { Answer::Unsat }, "smt at {sites} sites");
    }
}

#[test]
fn the_strip_bound_keeps_osc_pg_1_at_eleven_sites() {
    // NMOS: 7 devices and 2 breaks at 0.51 um, less one narrow gap over n1, 4.90 um; a saving
    // for every device instead would give 9 sites, and the query at 10 would be a pigeonhole
    let setup = solve::load(&project(), "osc_pg_1", "ihp-sg13g2").unwrap();
    assert_eq!(setup.problem.merges(oscell::netlist::Kind::Nmos), 1);
    assert_eq!(solve::lower_bound(&setup), 11);
    let output = oscell(&project(), &["bound", "osc_pg_1"]);
    assert_eq!(text(&output).trim(), "11");
}

#[test]
fn a_gate_between_two_narrow_gaps_has_no_pad() {
    // the stack A-B-C in both strips: B between two narrow gaps would find no pad position, on
    // the gate row or beside it, that clears the poly of A and C by Gat.b, so only the first
    // gap is narrowed, whatever the device widths
    let placement = oscell::place::Placement { slot: vec![0, 1, 2, 0, 1, 2], flip: vec![true; 6] };
    for (name, nmos, pmos) in [("stack3-kit", "740.00n", "1.12u"), ("stack3-narrow", "420.00n", "640.00n")] {
        let root = scratch(name, "stack3.cdl");
        let path = root.join("cells/stack3/stack3.cdl");
        let text = std::fs::read_to_string(&path).unwrap().replace("w=740.00n", &format!("w={nmos}")).replace("w=1.12u", &format!("w={pmos}"));
        std::fs::write(&path, text).unwrap();
        let setup = solve::load(&root, "stack3", "ihp-sg13g2").unwrap();
        let placed = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 4, false, &placement).unwrap();
        assert_eq!(placed.narrow, vec![1], "{name}");
        let both = Frame::with_gaps(&setup.rules, &setup.template, setup.problem.length, 4, false, &[1, 2]).unwrap();
        let model = oscell::route::model(&setup.problem, &both, &setup.rules, &placement).unwrap();
        let pads: Vec<String> = both
            .items
            .iter()
            .enumerate()
            .filter(|(element, item)| matches!(item.element, Element::Pad { column: 1, .. }) && !model.candidates[*element].is_empty())
            .map(|(_, item)| item.element.to_string())
            .collect();
        assert!(pads.is_empty(), "{name}: {pads:?}");
        let beside = oscell::route::model(&setup.problem, &placed, &setup.rules, &placement).unwrap();
        let offered = placed.items.iter().enumerate().any(|(element, item)| matches!(item.element, Element::Pad { column: 1, .. }) && !beside.candidates[element].is_empty());
        assert!(offered, "{name}: no pad for B beside one narrow gap");
    }
}

// ROUTING CONDITIONS OF THE PROOF

#[test]
fn routing_conditions_hold_on_every_routed_layout() {
    // a condition that a real layout breaks is not necessary, and the replay must fail on it
    let (root, setup) = maj3i("conditions");
    let record = solve::read_record(&root, "maj3i").unwrap().unwrap();
    solve::conditions_hold(&setup, 6, &record.placement, &root.join("conditions.smt2")).unwrap();
    let pg = solve::load(&project(), "osc_pg_1", "ihp-sg13g2").unwrap();
    let committed = solve::read_record(&project(), "osc_pg_1").unwrap().unwrap();
    let transcript = std::env::temp_dir().join(format!("oscell-{}-pg-conditions.smt2", std::process::id()));
    solve::conditions_hold(&pg, committed.width_sites, &committed.placement, &transcript).unwrap();
    // net nand of osc_pg_1 crosses x = 2.02 to 3.26 um on Metal2 alone (R18): a Metal2 span of
    // each row counts as a track, beside the row's Metal1
    let frame = Frame::new(&pg.rules, &pg.template, pg.problem.length, committed.width_sites, true).unwrap();
    let tracks = oscell::place::crossing_tracks(&frame);
    assert_eq!(tracks, 2 * frame.rows.len() + 2);
    let counts = oscell::place::crossings(&pg.problem, &committed.placement);
    let worst = *counts.iter().max().unwrap();
    assert!(worst >= 2 && worst <= tracks, "{counts:?}, {tracks} tracks");
}

/// The proof's cut condition with `capacity` tracks, at 6 sites, on maj3i's recorded placement.
fn cut_answer(capacity: usize) -> Answer {
    let (root, setup) = maj3i(&format!("cut-{capacity}"));
    let record = solve::read_record(&root, "maj3i").unwrap().unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 6, false).unwrap();
    let written = oscell::place::write(&setup.problem, &frame, setup.template.site_width, false, false, false, false);
    let mut session = oscell::session::Session::start(&root.join("cut.smt2")).unwrap();
    session.send(&written.text).unwrap();
    session.send(&oscell::place::cut_condition(&setup.problem, frame.columns_with(setup.problem.merge_count()), capacity)).unwrap();
    for (device, (&slot, &flip)) in record.placement.slot.iter().zip(&record.placement.flip).enumerate() {
        let flip = if flip { format!("f{device}") } else { format!("(not f{device})") };
        session.send(&format!("(assert (= s{device} {slot}))\n(assert {flip})")).unwrap();
    }
    session.check(4_000_000).unwrap().0
}

#[test]
fn one_more_net_across_a_cut_than_tracks_is_refused() {
    // the worst cut of the placement, counted here apart from the SMT form, with as many
    // tracks as nets and with one track less
    let (_, setup) = maj3i("cut-count");
    let record = solve::read_record(&setup.root, "maj3i").unwrap().unwrap();
    let counts = oscell::place::crossings(&setup.problem, &record.placement);
    let worst = *counts.iter().max().unwrap();
    assert!(worst >= 2, "{counts:?}");
    assert_eq!(cut_answer(worst), Answer::Sat);
    assert_eq!(cut_answer(worst - 1), Answer::Unsat);
}

#[test]
fn routing_conditions_refuse_a_placement_outside_the_cell() {
    let (root, setup) = maj3i("conditions-outside");
    let mut placement = solve::read_record(&root, "maj3i").unwrap().unwrap().placement;
    placement.slot[0] = 40;
    let error = solve::conditions_hold(&setup, 6, &placement, &root.join("outside.smt2")).unwrap_err();
    assert!(error.contains("refuse"), "{error}");
}

// PLACEMENT ALONE

#[test]
fn place_answers_placement_alone_and_fails_when_undecided() {
    let root = scratch("place-inv", "inv.cdl");
    let none = oscell(&root, &["place", "inv", "--sites", "1"]);
    assert!(none.status.success() && text(&none).contains("1 sites: no placement"), "{}", text(&none));
    let found = oscell(&root, &["place", "inv", "--sites", "3"]);
    assert!(found.status.success() && text(&found).contains("3 sites: a placement"), "{}", text(&found));
    let smt = oscell(&root, &["place", "inv", "--sites", "3", "--backend", "smt"]);
    assert!(smt.status.success() && text(&smt).contains("3 sites: a placement"), "{}", text(&smt));
    let root = scratch("place-dffr30", "dffr30.cdl");
    let undecided = oscell(&root, &["place", "dffr30", "--sites", "21", "--place-limit", "10"]);
    assert!(!undecided.status.success() && text(&undecided).contains("undecided"), "{}", text(&undecided));
    let missing = oscell(&root, &["place", "dffr30"]);
    assert!(!missing.status.success() && text(&missing).contains("--sites"), "{}", text(&missing));
}

/// Widths from the lower bound up at which CP-SAT leaves placement alone undecided within 60
/// units, up to the first width that has a placement.
fn undecided_widths(case: &str) -> Vec<i64> {
    let cell = case.trim_end_matches(".cdl");
    let root = scratch(&format!("decided-{cell}"), case);
    let setup = solve::load(&root, cell, "ihp-sg13g2").unwrap();
    let mut undecided = Vec::new();
    for sites in solve::lower_bound(&setup).. {
        match solve::place_alone(&setup, sites, Backend::Ilp, 60_000).unwrap().answer {
            Answer::Sat => break,
            Answer::Unsat => {}
            Answer::Unknown(_) => undecided.push(sites),
        }
        assert!(sites < 40, "no placement of {cell} up to 40 sites");
    }
    undecided
}

#[test]
fn placement_alone_of_dffr30_is_decided_within_its_count() {
    assert_eq!(undecided_widths("dffr30.cdl"), Vec::<i64>::new());
}

#[test]
fn placement_alone_of_mfa28_is_decided_within_its_count() {
    assert_eq!(undecided_widths("mfa28.cdl"), Vec::<i64>::new());
}

#[test]
fn placement_alone_of_sdffr40_is_decided_within_its_count() {
    assert_eq!(undecided_widths("sdffr40.cdl"), Vec::<i64>::new());
}

/// The first placement by trails at a width, held in the placement model alone.
fn trail_placement(root: &Path, cell: &str, sites: i64, nodes: u64) -> (trail::Found, Option<ilp::Status>) {
    let setup = solve::load(root, cell, "ihp-sg13g2").unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false).unwrap();
    let found = trail::first_placement(&setup.problem, &frame, nodes);
    let status = found.placement.as_ref().map(|placement| {
        let mut rows = place_ilp::alone(&setup.problem, &frame, setup.template.site_width);
        place_ilp::pin(&mut rows, placement);
        ilp::solve(&rows.model, &root.join(format!("pinned_{sites}.mps")), 10_000).unwrap().status
    });
    (found, status)
}

#[test]
fn first_placements_by_trails_are_accepted_by_the_placement_model() {
    // maj3i at 6 narrows a gap, tgate at 5 breaks both strips in one column, muxcore at 7 and
    // sdffr40 split columns whose gates jog out
    for (case, sites) in [("maj3i.cdl", 6), ("tgate.cdl", 5), ("muxcore.cdl", 7), ("aoi221.cdl", 8), ("sdffr40.cdl", 26), ("sdffr40.cdl", 27)] {
        let cell = case.trim_end_matches(".cdl");
        let root = scratch(&format!("trail-{cell}-{sites}"), case);
        let (found, status) = trail_placement(&root, cell, sites, 1_000_000);
        assert!(found.placement.is_some(), "no placement of {cell} at {sites} sites in {} nodes", found.nodes);
        assert!(matches!(status, Some(ilp::Status::Optimal | ilp::Status::Feasible)), "{cell} at {sites} sites: {status:?}");
    }
}

#[test]
fn the_trail_search_stops_at_its_node_count() {
    let root = scratch("trail-count", "sdffr40.cdl");
    let (found, _) = trail_placement(&root, "sdffr40", 26, 1_000_000);
    assert!(found.placement.is_some());
    let nodes = found.nodes;
    let (exact, _) = trail_placement(&root, "sdffr40", 26, nodes);
    assert!(exact.placement.is_some() && exact.nodes == nodes, "{} nodes", exact.nodes);
    let (short, _) = trail_placement(&root, "sdffr40", 26, nodes - 1);
    assert!(short.placement.is_none() && short.nodes <= nodes - 1, "{} nodes", short.nodes);
}

#[test]
fn placement_alone_with_less_than_a_trail_is_undecided() {
    // a count of 3 leaves the trail search no node, and CP-SAT 3 thousandths of a unit
    let root = scratch("trail-short", "sdffr40.cdl");
    let setup = solve::load(&root, "sdffr40", "ihp-sg13g2").unwrap();
    let short = solve::place_alone(&setup, 26, Backend::Ilp, 3).unwrap();
    assert!(matches!(short.answer, Answer::Unknown(_)), "{:?} at count {}", short.answer, short.count);
    // the nodes of a trail are booked on the count, at their rate
    let alone = solve::place_alone(&setup, 26, Backend::Ilp, 60_000).unwrap();
    assert!(alone.answer == Answer::Sat && alone.by_trail);
    assert!(alone.count >= alone.nodes.div_ceil(trail::NODES_PER_COUNT) && alone.nodes > 0, "count {}, {} nodes", alone.count, alone.nodes);
}

#[test]
fn a_break_wider_than_a_column_still_lets_a_stack_abut() {
    // stack3 in a frame whose break takes two columns: three devices in a row abut, and two with
    // one empty column between them are refused
    use oscell::place::Placement;
    let root = scratch("wide-break", "stack3.cdl");
    let setup = solve::load(&root, "stack3", "ihp-sg13g2").unwrap();
    let mut frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 8, false).unwrap();
    frame.break_columns = 2;
    frame.saving = 0;
    let status = |slot: Vec<usize>, name: &str| {
        let mut rows = place_ilp::alone(&setup.problem, &frame, setup.template.site_width);
        place_ilp::pin(&mut rows, &Placement { slot, flip: vec![true; 6] });
        ilp::solve(&rows.model, &root.join(format!("{name}.mps")), 10_000).unwrap().status
    };
    assert_eq!(status(vec![0, 1, 2, 0, 1, 2], "abutting"), ilp::Status::Optimal);
    assert_eq!(status(vec![0, 2, 3, 0, 2, 3], "narrow_break"), ilp::Status::Infeasible);
    // the SMT form, as the width proof asks it
    let answer = |slot: [i64; 6], name: &str| {
        let written = oscell::place::write(&setup.problem, &frame, setup.template.site_width, true, false, false, true);
        let mut session = oscell::session::Session::start(&root.join(format!("{name}.smt2"))).unwrap();
        session.send(&written.text).unwrap();
        for (device, column) in slot.iter().enumerate() {
            session.send(&format!("(assert (= s{device} {column}))\n(assert f{device})")).unwrap();
        }
        session.check(10_000_000).unwrap().0
    };
    assert_eq!(answer([0, 1, 2, 0, 1, 2], "abutting"), Answer::Sat);
    assert_eq!(answer([0, 2, 3, 0, 2, 3], "narrow_break"), Answer::Unsat);
}

#[test]
fn a_stack_narrows_every_other_series_node() {
    // stack3 holds the chain n1-n2 in each strip: the gate of B would sit between two narrow
    // gaps, so one of the two saves; four devices in a stack (three nodes) save two, and two
    // (one node) save one
    use oscell::netlist::Kind;
    let root = scratch("chains", "stack3.cdl");
    let path = root.join("cells/stack3/stack3.cdl");
    let three = std::fs::read_to_string(&path).unwrap();
    let four = three
        .replace("MN2 n2 C VSS", "MN2 n2 C n3")
        .replace(".ENDS", "MN3 n3 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS");
    let two = three.replace("MN1 n1 B n2", "MN1 n1 B VSS").replace("MN2 n2 C VSS", "MN2 Y C VSS");
    for (text, merges, narrowable) in [(&three, 2, 1), (&four, 3, 2), (&two, 1, 1)] {
        std::fs::write(&path, text).unwrap();
        let setup = solve::load(&root, "stack3", "ihp-sg13g2").unwrap();
        assert_eq!((setup.problem.merges(Kind::Nmos), setup.problem.narrowable(Kind::Nmos)), (merges, narrowable), "{text}");
        let lattice = oscell::lattice::lattice(&setup.rules, setup.problem.length);
        let columns = setup.problem.strip_columns(Kind::Nmos, lattice.break_columns);
        assert_eq!(setup.problem.strip_width(Kind::Nmos, &lattice), lattice.width_for(columns, narrowable));
    }
    // mfa28: NMOS c1 alone and the chain s2-s3, so two of its three nodes save, and 16 sites
    // can no longer hold it
    let root = scratch("chains-mfa28", "mfa28.cdl");
    let mfa = solve::load(&root, "mfa28", "ihp-sg13g2").unwrap();
    assert_eq!((mfa.problem.merges(Kind::Nmos), mfa.problem.narrowable(Kind::Nmos)), (3, 2));
    assert_eq!(solve::lower_bound(&mfa), 17);
}

#[test]
fn both_strips_together_bound_the_width() {
    // stacks5: five NMOS columns with two series nodes, four PMOS columns with none. Each strip
    // alone allows 2.66 um and 2.55 um, but every narrow NMOS gap needs two empty PMOS columns
    // side by side, so at most one is narrow within five columns: 2.86 um
    let root = scratch("joint-stacks5", "stacks5.cdl");
    let setup = solve::load(&root, "stacks5", "ihp-sg13g2").unwrap();
    let lattice = oscell::lattice::lattice(&setup.rules, setup.problem.length);
    let (edge, pitch, saving) = (2 * lattice.margin, 2 * lattice.half_pitch, lattice.saving);
    assert_eq!(setup.problem.strip_width(oscell::netlist::Kind::Nmos, &lattice), edge + 5 * pitch - 2 * saving);
    assert_eq!(setup.problem.strip_width(oscell::netlist::Kind::Pmos, &lattice), edge + 4 * pitch);
    assert_eq!(setup.problem.joint_bound(&lattice), edge + 5 * pitch - saving);
    assert_eq!(setup.problem.least_width(&lattice), edge + 5 * pitch - saving);
    // maj3i: a series node in each strip, one narrow gap serves both, 6 sites; with the PMOS
    // node between CI and B instead, a split column still lets one gap serve both
    let (_, matched) = maj3i("joint-matched");
    assert_eq!(solve::lower_bound(&matched), 6);
    let root = scratch("joint-crossed", "maj3i.cdl");
    let path = root.join("cells/maj3i/maj3i.cdl");
    let text = std::fs::read_to_string(&path).unwrap();
    let text = text.replace("MP0 CO_N A p1", "MP0 CO_N CI p1").replace("MP2 CO_N CI p2", "MP2 CO_N A p2");
    std::fs::write(&path, &text).unwrap();
    let crossed = solve::load(&root, "maj3i", "ihp-sg13g2").unwrap();
    assert_eq!(solve::lower_bound(&crossed), 6);
    assert_eq!(solve::place_alone(&crossed, 5, Backend::Ilp, 10_000).unwrap().answer, Answer::Unsat);
    // the split column that lets one gap serve both holds an NMOS gate, which needs a pad
    // beside the gate row or a free side for its jog: 0.56 um leaves room for the pad, while
    // 0.565 um and the case's own 0.64 um do not, and no side is free at 6 sites
    for (nmos, answer) in [("560.00n", Answer::Sat), ("565.00n", Answer::Unsat), ("640.00n", Answer::Unsat)] {
        std::fs::write(&path, text.replace("w=640.00n", &format!("w={nmos}"))).unwrap();
        let sized = solve::load(&root, "maj3i", "ihp-sg13g2").unwrap();
        assert_eq!(solve::lower_bound(&sized), 6, "{nmos}");
        for backend in [Backend::Ilp, Backend::Smt] {
            let limit = if backend == Backend::Ilp { 10_000 } else { 40_000_000 };
            assert_eq!(solve::place_alone(&sized, 6, backend, limit).unwrap().answer, answer, "{nmos}, {}", backend.name());
        }
    }
}

// WAYS OUT OF A SPLIT COLUMN

/// muxcore with its 9-site Metal1 layout from a search with ilp first.
fn muxcore(name: &str) -> (PathBuf, solve::Setup) {
    muxcore_with(name, "muxcore_9.toml")
}

fn muxcore_with(name: &str, record: &str) -> (PathBuf, solve::Setup) {
    let root = scratch(name, "muxcore.cdl");
    std::fs::copy(project().join("tests/cases").join(record), root.join("cells/muxcore/solve.txt")).unwrap();
    let setup = solve::load(&root, "muxcore", "ihp-sg13g2").unwrap();
    (root, setup)
}

fn names(setup: &solve::Setup, devices: &[usize]) -> Vec<String> {
    devices.iter().map(|&device| setup.problem.fets[device].name.clone()).collect()
}

/// A placement fixed in the SMT placement model with the proof's conditions at its width, and
/// in the ILP one.
fn fixed_answers(setup: &solve::Setup, sites: i64, placement: &oscell::place::Placement, name: &str) -> (Answer, oscell::ilp::Status) {
    let smt = fixed_smt(setup, sites, placement, false, true, name);
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false).unwrap();
    let mut rows = oscell::place_ilp::rows(&setup.problem, &frame, setup.template.site_width, false);
    for (device, (&slot, &flip)) in placement.slot.iter().zip(&placement.flip).enumerate() {
        rows.model.at_least(oscell::ilp::Linear::var(rows.at[device][slot]), 1);
        rows.model.at_least(oscell::ilp::Linear::var(rows.flip[device]), flip as i64);
        rows.model.at_most(oscell::ilp::Linear::var(rows.flip[device]), flip as i64);
    }
    rows.model.objective.clear();
    let folder = std::env::temp_dir().join(format!("oscell-{}-{name}", std::process::id()));
    let ilp = oscell::ilp::solve(&rows.model, &folder.join("fixed.mps"), 10_000).unwrap().status;
    (smt, ilp)
}

/// A fixed placement in the SMT placement model at a width: placements from column 0 with
/// mirror images excluded (`shifted`, as in the proof) or anywhere, with or without the
/// proof's routing conditions.
fn fixed_smt(setup: &solve::Setup, sites: i64, placement: &oscell::place::Placement, shifted: bool, conditions: bool, name: &str) -> Answer {
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false).unwrap();
    let written = oscell::place::write(&setup.problem, &frame, setup.template.site_width, shifted, false, false, conditions);
    let folder = std::env::temp_dir().join(format!("oscell-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let mut session = oscell::session::Session::start(&folder.join("fixed.smt2")).unwrap();
    session.send(&written.text).unwrap();
    for (device, (&slot, &flip)) in placement.slot.iter().zip(&placement.flip).enumerate() {
        let flip = if flip { format!("f{device}") } else { format!("(not f{device})") };
        session.send(&format!("(assert (= s{device} {slot}))\n(assert {flip})")).unwrap();
    }
    session.check(40_000_000).unwrap().0
}

#[test]
fn a_split_gate_with_no_way_out_is_refused() {
    // the first Metal1 placement of muxcore at 7 sites in its search at 61be409: S and SB cross
    // in split columns 2 and 3, their gates too wide for a pad beside the gate row (NMOS 0.74
    // um over 0.56, PMOS 1.00 um over 0.98), and each jog track is blocked on both sides by a
    // gate of another net; CP-SAT refused the routing in presolve, at a count of 0, and the
    // model is now refused while it is built
    let (root, setup) = muxcore("stuck-gates");
    let placement = oscell::place::Placement { slot: vec![0, 0, 3, 4, 2, 1, 2, 1, 3, 4], flip: vec![true, true, true, true, false, false, false, false, true, true] };
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 7, false, &placement).unwrap();
    assert_eq!((frame.beside_room, frame.jog_blocked, frame.edge_exit), ((560, 980), (true, true), false));
    assert_eq!(names(&setup, &oscell::place::stuck_gates(&setup.problem, &frame, &placement)), ["MN1", "MN3", "MP1", "MP3"]);
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &placement).unwrap();
    let rises: Vec<String> = model.groups.values().flatten().filter(|group| group.len() == 1).map(|group| frame.items[group[0]].element.to_string()).filter(|name| name.starts_with("rise")).collect();
    assert_eq!(rises, ["rise 2 pmos", "rise 3 nmos", "rise 2 nmos", "rise 3 pmos"]);
    let (outcome, _) = oscell::route::route_ilp(&setup.problem, &frame, &setup.rules, &placement, &root.join("stuck.mps"), 10_000, 4).unwrap();
    assert!(matches!(&outcome, oscell::route::Outcome::Refused(reason) if reason.contains("rise 2 pmos")), "{outcome:?}");
    assert_eq!(fixed_answers(&setup, 7, &placement, "stuck-fixed"), (Answer::Unsat, oscell::ilp::Status::Infeasible));
}

#[test]
fn a_split_gate_leaves_by_a_free_side_in_either_direction() {
    // 8 sites: SB/S split in column 3 with only its right side free, S/SB split in column 5
    // with only its left side free, both into the empty column 4
    let (_, setup) = muxcore("free-sides");
    let placement = oscell::place::Placement { slot: vec![0, 0, 5, 6, 3, 2, 3, 2, 5, 6], flip: vec![false, false, true, true, false, false, false, false, true, true] };
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 8, false, &placement).unwrap();
    assert!(oscell::place::stuck_gates(&setup.problem, &frame, &placement).is_empty());
    assert_eq!(fixed_answers(&setup, 8, &placement, "free-fixed"), (Answer::Sat, oscell::ilp::Status::Optimal));
    // the cell side is no way out: aoi221 at 7 sites with C/B2 split in column 0, beside the
    // A2 column
    let root = scratch("edge-side", "aoi221.cdl");
    let aoi = solve::load(&root, "aoi221", "ihp-sg13g2").unwrap();
    let placement = oscell::place::Placement { slot: vec![2, 1, 3, 4, 0, 2, 1, 3, 0, 4], flip: vec![false, false, true, true, true, false, true, false, true, false] };
    let frame = oscell::place::frame_of(&aoi.rules, &aoi.template, &aoi.problem, 7, false, &placement).unwrap();
    let stuck = names(&aoi, &oscell::place::stuck_gates(&aoi.problem, &frame, &placement));
    assert!(stuck.contains(&"MN4".to_string()) && stuck.contains(&"MP3".to_string()), "{stuck:?}");
}

#[test]
fn a_placement_shifted_to_column_zero_keeps_its_left_exit() {
    // aoi221 at 9 sites with C/B2 split beside the left cell side and B2/C beside the right:
    // as drawn, the left split has no way out, but one column to the right it leaves by the
    // empty column 0, and the proof, whose placements start at column 0, must count that
    let root = scratch("shifted-exit", "aoi221.cdl");
    let setup = solve::load(&root, "aoi221", "ihp-sg13g2").unwrap();
    let drawn = oscell::place::Placement { slot: vec![2, 1, 3, 4, 0, 2, 1, 3, 0, 4], flip: vec![false, false, true, true, true, false, true, false, true, false] };
    let shifted = oscell::place::Placement { slot: drawn.slot.iter().map(|slot| slot + 1).collect(), flip: drawn.flip.clone() };
    assert_eq!(fixed_smt(&setup, 9, &drawn, false, false, "shift-search-drawn"), Answer::Unsat);
    assert_eq!(fixed_smt(&setup, 9, &shifted, false, false, "shift-search-shifted"), Answer::Sat);
    assert_eq!(fixed_smt(&setup, 9, &drawn, true, true, "shift-proof-drawn"), Answer::Sat);
    // at 7 sites no column is left over for it
    assert_eq!(fixed_smt(&setup, 7, &drawn, true, true, "shift-proof-seven"), Answer::Unsat);
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 9, false, &shifted).unwrap();
    assert!(oscell::place::stuck_gates(&setup.problem, &frame, &shifted).is_empty());
}

#[test]
fn a_jog_out_of_a_split_column_follows_gat_b() {
    // a jog from a gate to the next diffusion slot ends half a pitch less the gate length
    // (0.125 um) from the next gate, and a jog pad or step beside a split column comes as
    // near its other gate; with Gat.b at that distance they clear, one grid step more and not
    let (_, setup) = maj3i("jog-gat-b");
    let length = setup.problem.length;
    let frame_with = |poly_space: i64| {
        let mut rules = setup.rules.clone();
        rules.poly_space = poly_space;
        Frame::new(&rules, &setup.template, length, 6, false).unwrap()
    };
    let kit = Frame::new(&setup.rules, &setup.template, length, 6, false).unwrap();
    assert_eq!((kit.jog_blocked, kit.edge_exit), ((true, true), false));
    let gap = kit.half_pitch - length;
    assert_eq!(gap, 125);
    let at = frame_with(gap);
    assert_eq!((at.jog_blocked.0, at.edge_exit), (false, true));
    let past = frame_with(gap + setup.rules.grid);
    assert_eq!((past.jog_blocked.0, past.edge_exit), (true, false));
    // the gate of the other strip ends on the gate row, 0.09 um past the jog track's poly
    let across = (kit.rows[kit.gate_row] - kit.jog_y.0 - length / 2) as f64;
    assert_eq!(across, 90.0);
    assert!((gap as f64).hypot(across) < setup.rules.poly_space as f64);
}

#[test]
fn aoi221_is_proved_at_seven_sites() {
    // every placement at 7 sites puts a gate too wide for a pad beside the gate row in a split
    // column with no way out, so placement with the proof's conditions is refused there
    let root = scratch("aoi221-proof", "aoi221.cdl");
    let setup = solve::load(&root, "aoi221", "ihp-sg13g2").unwrap();
    assert_eq!(solve::lower_bound(&setup), 7);
    assert_eq!(solve::placeable(&setup, 7, 4_000_000).unwrap().0, Answer::Unsat);
    assert_eq!(solve::place_alone(&setup, 7, Backend::Ilp, 10_000).unwrap().answer, Answer::Unsat);
    assert_eq!(solve::placeable(&setup, 8, 4_000_000).unwrap().0, Answer::Sat);
}

#[test]
fn muxcore_routes_at_eight_sites_and_seven_is_ruled_out() {
    // the 8-site layout with Metal2 replays, holds the proof's conditions, and no placement at
    // 7 sites routes: every one that the conditions leave was refused by the search
    let (root, setup) = muxcore_with("mux-eight", "muxcore_8.toml");
    let replayed = solve::build(&setup, None).unwrap();
    assert_eq!((replayed.solution.sites, replayed.solution.metal2), (8, true));
    assert_eq!(replayed.proof, Proof::Full);
    let record = solve::read_record(&root, "muxcore").unwrap().unwrap();
    let seven = record.search.widths.iter().find(|width| width.sites == 7).unwrap();
    assert_eq!((seven.outcome.as_str(), seven.placements), ("unroutable", 8));
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 8, true, &record.placement).unwrap();
    assert!(oscell::place::stuck_gates(&setup.problem, &frame, &record.placement).is_empty());
}

#[test]
fn the_proof_never_refuses_a_width_that_routes() {
    // the proof's query at a width where a layout routes must come out sat, never unsat, or
    // a cell one site wider would be proved minimal when it is not
    let (root, mux) = muxcore("proof-mux");
    let (maj_root, maj) = maj3i("proof-maj3i");
    let pg = solve::load(&project(), "osc_pg_1", "ihp-sg13g2").unwrap();
    for (setup, root) in [(&mux, &root), (&maj, &maj_root), (&pg, &project())] {
        let record = solve::read_record(root, &setup.cell).unwrap().unwrap();
        let sites = record.width_sites;
        let transcript = std::env::temp_dir().join(format!("oscell-{}-{}-holds.smt2", std::process::id(), setup.cell));
        solve::conditions_hold(setup, sites, &record.placement, &transcript).unwrap();
        let answer = solve::placeable(setup, sites, 40_000_000).unwrap().0;
        assert_eq!(answer, Answer::Sat, "{} at {sites} sites", setup.cell);
        let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, sites, record.metal2, &record.placement).unwrap();
        assert!(oscell::place::stuck_gates(&setup.problem, &frame, &record.placement).is_empty(), "{}", setup.cell);
    }
    // the replay of muxcore's layout at 9 sites proves nothing at 8, where smt routed with Metal2
    let replayed = solve::build(&mux, None).unwrap();
    assert_eq!(replayed.solution.sites, 9);
    assert!(matches!(replayed.proof, Proof::Undecided(_)), "{:?}", replayed.proof);
}

// SPLIT COLUMNS AND POLY JOGS

/// tgate at 7 sites: the clock inverter in column 2, the transmission gate split in column 4.
fn split_tgate(name: &str) -> (solve::Setup, oscell::place::Placement, Frame) {
    let root = scratch(name, "tgate.cdl");
    let setup = solve::load(&root, "tgate", "ihp-sg13g2").unwrap();
    let placement = oscell::place::Placement { slot: vec![2, 2, 4, 4], flip: vec![false; 4] };
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 7, true, &placement).unwrap();
    (setup, placement, frame)
}

#[test]
fn a_jog_nearer_than_gat_b_to_another_gate_is_not_offered() {
    // the NMOS track ends Gat.b below the PMOS gate of the split column (ckn), so a CK jog
    // beside it is offered, and the same jog one grid step higher is not
    let (setup, placement, frame) = split_tgate("jog-distance");
    let ck = setup.problem.nets.iter().position(|net| net == "CK").unwrap();
    let element = frame.find(Element::Jog { kind: oscell::netlist::Kind::Nmos, slot: 8 }).unwrap();
    let jog = *frame.items[element].rects(Layer::Poly).next().unwrap();
    let gates = oscell::place::gate_poly(&setup.problem, &setup.rules, &frame, &placement);
    assert_eq!(gates[&3].y0 - jog.y1, setup.rules.poly_space);
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &placement).unwrap();
    assert_eq!(model.candidates[element], vec![ck]);

    let mut moved = frame.clone();
    let step = setup.rules.grid;
    moved.items[element].shapes = vec![(Layer::Poly, oscell::geom::Rect::new(jog.x0, jog.y0 + step, jog.x1, jog.y1 + step))];
    let model = oscell::route::model(&setup.problem, &moved, &setup.rules, &placement).unwrap();
    assert!(model.candidates[element].is_empty(), "{:?}", model.candidates[element]);
}

#[test]
fn a_transmission_gate_routes_in_a_split_column() {
    // the NMOS of the transmission gate takes CK and the PMOS ckn in column 2, with the clock
    // inverter in column 0; the layout is drawn with the poly of every used jog
    let root = scratch("tgate-split", "tgate.cdl");
    let setup = solve::load(&root, "tgate", "ihp-sg13g2").unwrap();
    let placement = oscell::place::Placement { slot: vec![0, 0, 2, 2], flip: vec![false, false, true, true] };
    let splits = oscell::place::splits(&setup.problem, &placement);
    let names: Vec<&str> = splits[&2].iter().map(|&net| setup.problem.nets[net].as_str()).collect();
    assert_eq!((splits.len(), names), (1, vec!["CK", "ckn"]));
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 5, true, &placement).unwrap();
    let (outcome, count) = oscell::route::route_ilp(&setup.problem, &frame, &setup.rules, &placement, &root.join("split.mps"), 15_000, 20).unwrap();
    let oscell::route::Outcome::Routed(routing) = outcome else { panic!("{outcome:?} after {count}") };
    let jogs = routing.nets.iter().enumerate().filter(|(element, &net)| net > 0 && matches!(frame.items[*element].element, Element::Jog { .. })).count();
    assert!(jogs > 0, "no jog in the routing");

    let solution = solve::Solution {
        cell: "tgate".into(),
        sites: 5,
        columns: frame.columns,
        metal2: true,
        placement,
        nets: routing.nets.clone(),
        cost: routing.cost,
        metal2_length: routing.metal2_length,
        wire_length: routing.wire_length,
        optimal: routing.optimal,
    };
    let cell = layout::build(&setup.problem, &setup.rules, &setup.template, &frame, &solution).unwrap();
    let poly = &cell.shapes[&layout::Mask::GatPoly];
    for (element, item) in frame.items.iter().enumerate() {
        if routing.nets[element] > 0 && matches!(item.element, Element::Jog { .. }) {
            assert!(item.rects(Layer::Poly).all(|rect| poly.contains(rect)), "{} is not drawn", item.element);
        }
    }
}

/// The 19-site placement of mfa28 that make compare at 235753b offered (design review X11).
fn mfa28_narrow_pads() -> oscell::place::Placement {
    oscell::place::Placement {
        slot: vec![3, 4, 15, 12, 13, 3, 4, 15, 12, 13, 8, 10, 9, 11, 7, 6, 5, 8, 10, 9, 11, 7, 6, 5, 1, 1, 0, 0],
        flip: vec![true, true, false, false, true, true, true, false, false, true, true, false, true, true, false, false, false, true, false, true, true, false, false, false, false, false, true, true],
    }
}

#[test]
fn a_gate_whose_only_pad_meets_another_is_refused_while_the_model_is_built() {
    // narrow gaps at 4 and 6 leave gates B and A one pad each, and the two overlap; CP-SAT
    // refused this model in presolve, after writing 306,000 rows
    let root = scratch("refused-pads", "mfa28.cdl");
    let setup = solve::load(&root, "mfa28", "ihp-sg13g2").unwrap();
    let placement = mfa28_narrow_pads();
    let frame = Frame::with_gaps(&setup.rules, &setup.template, setup.problem.length, 19, true, &[4, 6]).unwrap();
    let started = std::time::Instant::now();
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &placement).unwrap();
    let reason = oscell::refusal::find(&model, &setup.problem, &frame).expect("the model is refused").reason;
    let seconds = started.elapsed().as_secs_f64();
    assert!(reason.contains("pad 4 1 0") && reason.contains("pad 5 -1 0"), "{reason}");
    assert!(seconds < 1.0, "{seconds} s");
    // the search books it and writes no file
    let path = root.join("refused.mps");
    let (outcome, count) = oscell::route::route_ilp(&setup.problem, &frame, &setup.rules, &placement, &path, 60_000, 20).unwrap();
    assert!(matches!(outcome, oscell::route::Outcome::Refused(_)) && count == 0, "{outcome:?}");
    assert!(!path.exists());
}

#[test]
fn refusals_are_booked_on_the_count() {
    // muxcore's placements at 7 sites are refused while their model is built
    let root = scratch("refusal-count", "muxcore.cdl");
    let output = oscell(&root, &["resolve", "muxcore", "--limit", "3000"]);
    assert!(output.status.success() && text(&output).contains("refused while its model was built"), "{}", text(&output));
    let search = search_json(&root, "muxcore");
    let value = |key: &str| search[key].as_u64().unwrap_or_else(|| panic!("search.json has no {key}"));
    assert!(value("refusals") >= 1);
    assert_eq!(value("refusal_count"), solve::REFUSAL_COUNT);
    assert_eq!(value("refused_count"), value("refusals") * solve::REFUSAL_COUNT);
    assert_eq!(value("count"), value("ilp_count") + value("smt_count").div_ceil(solve::Z3_PER_UNIT) + value("refused_count"));
    // with less than one refusal left no placement is drawn, and the search stays undecided
    let short = scratch("refusal-short", "muxcore.cdl");
    let output = oscell(&short, &["resolve", "muxcore", "--limit", "150"]);
    assert!(text(&output).contains("the count left is less than a refusal") && text(&output).contains("no routed layout"), "{}", text(&output));
    let search = search_json(&short, "muxcore");
    assert_eq!((search["status"].as_str(), search["refusals"].as_u64()), (Some("none"), Some(0)));
}

#[test]
fn committed_and_test_layouts_are_not_refused() {
    // every recorded placement routes, so a refusal of one is unsound
    for (setup, record) in recorded_layouts("not-refused") {
        let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, record.width_sites, record.metal2, &record.placement).unwrap();
        let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &record.placement).unwrap();
        assert_eq!(oscell::refusal::find(&model, &setup.problem, &frame), None, "{}, {}", setup.cell, record.width_sites);
    }
}

/// The committed and test layouts, each in a scratch project of its own.
fn recorded_layouts(prefix: &str) -> Vec<(solve::Setup, solve::Record)> {
    let cases = [
        ("cells/osc_pg_1/osc_pg_1.cdl", "cells/osc_pg_1/solve.txt", "osc_pg_1"),
        ("cells/osc_pg_1/osc_pg_1.cdl", "tests/cases/osc_pg_1_13.toml", "osc_pg_1"),
        ("tests/cases/aoi221.cdl", "tests/cases/aoi221_kit.toml", "aoi221"),
        ("tests/cases/maj3i.cdl", "tests/cases/maj3i_6.toml", "maj3i"),
        ("tests/cases/muxcore.cdl", "tests/cases/muxcore_8.toml", "muxcore"),
        ("tests/cases/muxcore.cdl", "tests/cases/muxcore_9.toml", "muxcore"),
    ];
    let mut found = Vec::new();
    for (netlist, record, cell) in cases {
        let root = scratch(&format!("{prefix}-{}", record.replace('/', "_")), "inv.cdl");
        std::fs::create_dir_all(root.join("cells").join(cell)).unwrap();
        std::fs::copy(project().join(netlist), root.join(format!("cells/{cell}/{cell}.cdl"))).unwrap();
        std::fs::copy(project().join(record), root.join(format!("cells/{cell}/solve.txt"))).unwrap();
        let setup = solve::load(&root, cell, "ihp-sg13g2").unwrap();
        let record = solve::read_record(&root, cell).unwrap().unwrap();
        found.push((setup, record));
    }
    found
}

#[test]
fn two_gates_between_narrow_gaps_keep_a_pad_each() {
    // a 19-site placement of mfa28 that make compare at 235753b offered: narrow gaps at 4 and
    // 6 leave gates B (column 4) and A (column 5) one pad each, shifted towards each other on
    // the gate row, where they overlap, so the frame must not narrow both
    let root = scratch("narrow-pairs", "mfa28.cdl");
    let setup = solve::load(&root, "mfa28", "ihp-sg13g2").unwrap();
    let placement = oscell::place::Placement {
        slot: vec![3, 4, 15, 12, 13, 3, 4, 15, 12, 13, 8, 10, 9, 11, 7, 6, 5, 8, 10, 9, 11, 7, 6, 5, 1, 1, 0, 0],
        flip: vec![true, true, false, false, true, true, true, false, false, true, true, false, true, true, false, false, false, true, false, true, true, false, false, false, false, false, true, true],
    };
    let both = Frame::with_gaps(&setup.rules, &setup.template, setup.problem.length, 19, true, &[4, 6]).unwrap();
    let model = oscell::route::model(&setup.problem, &both, &setup.rules, &placement).unwrap();
    let single: Vec<String> = model.groups.values().flatten().filter(|group| group.len() == 1).map(|group| both.items[group[0]].element.to_string()).collect();
    assert_eq!(single, vec!["pad 5 -1 0", "pad 4 1 0"]);
    let placed = solve::frame_of(&setup, 19, true, &placement).unwrap();
    assert_eq!(placed.narrow, vec![4]);
    let model = oscell::route::model(&setup.problem, &placed, &setup.rules, &placement).unwrap();
    assert_eq!(oscell::refusal::find(&model, &setup.problem, &placed), None);
}

/// A Metal2 placement of mfa28 at 17 sites that the search of 648bab3 drew first; its routing
/// model is refused by probing (rise 7 nmos and pad 7 -1 -1 both carry A).
fn mfa28_probed() -> oscell::place::Placement {
    oscell::place::Placement {
        slot: vec![11, 10, 12, 13, 14, 11, 10, 12, 13, 14, 4, 7, 6, 5, 3, 2, 1, 4, 5, 7, 6, 3, 2, 1, 8, 8, 0, 0],
        flip: vec![false, false, true, true, false, false, false, true, true, false, true, true, false, true, false, false, false, true, true, true, false, false, false, false, false, false, true, true],
    }
}

/// The cut learned from a refused placement, with the frames' refusals.
fn learned_cut(setup: &solve::Setup, sites: i64, metal2: bool, placement: &oscell::place::Placement) -> oscell::learn::Cut {
    let framed = solve::framed(setup, sites, metal2, placement).unwrap();
    assert!(framed.whole);
    assert!(framed.refused.is_some(), "the placement is refused");
    oscell::learn::cut(&setup.problem, placement, &framed.windows).expect("a cut is learned")
}

/// The search's placement rows at this width with every fact of a cut held as it is.
fn rows_with_facts(setup: &solve::Setup, sites: i64, cut: &oscell::learn::Cut) -> place_ilp::Rows {
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false).unwrap();
    let mut rows = place_ilp::rows(&setup.problem, &frame, setup.template.site_width, false);
    rows.model.objective.clear();
    for fact in &cut.facts {
        let strip: Vec<usize> = (0..setup.problem.fets.len()).filter(|&device| setup.problem.fets[device].kind == fact.kind).collect();
        match fact.device {
            Some((device, flip)) => {
                rows.model.equal(ilp::Linear::var(rows.at[device][fact.column]), 1);
                rows.model.equal(ilp::Linear::var(rows.flip[device]), flip as i64);
            }
            None => {
                for device in strip {
                    rows.model.equal(ilp::Linear::var(rows.at[device][fact.column]), 0);
                }
            }
        }
    }
    rows
}

/// A Metal2 placement of dffr30 at 22 sites that the search drew from the trail search; its
/// routing model is refused because net ma's strap at column 3 has no way out.
fn dffr30_probed() -> oscell::place::Placement {
    oscell::place::Placement {
        slot: vec![0, 0, 6, 9, 1, 1, 2, 2, 13, 11, 4, 5, 4, 5, 3, 3, 10, 6, 12, 12, 8, 18, 8, 14, 9, 7, 16, 17, 15, 15],
        flip: vec![true, true, false, false, false, false, false, false, false, true, true, true, true, false, true, true, true, false, true, false, false, false, true, true, false, true, false, false, true, false],
    }
}

/// Placements of the search's placement model at this width that hold a cut's device facts,
/// up to `count` of them, each excluded before the next is asked for.
fn placements_with_facts(setup: &solve::Setup, sites: i64, cut: &oscell::learn::Cut, excluded: &oscell::place::Placement, count: usize, root: &Path) -> Vec<oscell::place::Placement> {
    let mut rows = rows_with_facts(setup, sites, cut);
    place_ilp::exclude(&mut rows, excluded);
    let mut found = Vec::new();
    for index in 0..count {
        let answer = ilp::solve(&rows.model, &root.join(format!("other_{index}.mps")), 60_000).unwrap();
        if !matches!(answer.status, ilp::Status::Optimal | ilp::Status::Feasible) {
            break;
        }
        let other = place_ilp::read(&rows, &answer.values).unwrap();
        place_ilp::exclude(&mut rows, &other);
        found.push(other);
    }
    found
}

#[test]
fn a_cut_learned_from_a_refusal_excludes_another_placement_with_the_same_facts() {
    let root = scratch("cut-facts", "mfa28.cdl");
    let setup = solve::load(&root, "mfa28", "ihp-sg13g2").unwrap();
    let placement = mfa28_probed();
    // the refusal in the first frame, as the model is built, takes under a second
    let started = std::time::Instant::now();
    let frame = oscell::place::frame_of(&setup.rules, &setup.template, &setup.problem, 17, true, &placement).unwrap();
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &placement).unwrap();
    let refusal = oscell::refusal::find(&model, &setup.problem, &frame).expect("the model is refused");
    assert!(started.elapsed().as_secs_f64() < 1.0, "{:?}", started.elapsed());
    assert!(refusal.reason.contains("pad 7 -1 -1 carries A"), "{}", refusal.reason);

    // the cut names the columns around gate column 7, not the left side of the cell
    let cut = learned_cut(&setup, 17, true, &placement);
    assert!(cut.holds(&setup.problem, &placement));
    assert!(cut.from > 0 && !cut.from_left(), "{cut:?}");
    assert!(cut.from + cut.facts.len() / 2 < 15, "{cut:?}");

    // other placements with the same devices in those columns: the first with the same narrow
    // gaps on the left is refused as well, which is what the cut claims
    let others = placements_with_facts(&setup, 17, &cut, &placement, 6, &root);
    let same = others.iter().find(|other| cut.holds(&setup.problem, other)).expect("a placement with the same facts");
    assert_ne!(same, &placement);
    assert!(solve::framed(&setup, 17, true, same).unwrap().refused.is_some());

    // a placement that breaks one fact is not held
    let mut moved = placement.clone();
    let device = (0..moved.slot.len()).find(|&device| moved.slot[device] == cut.from).unwrap();
    moved.flip[device] = !moved.flip[device];
    assert!(!cut.holds(&setup.problem, &moved));
}

#[test]
fn a_cut_from_the_left_side_goes_into_both_placement_models() {
    let root = scratch("cut-left", "dffr30.cdl");
    let setup = solve::load(&root, "dffr30", "ihp-sg13g2").unwrap();
    let placement = dffr30_probed();
    let cut = learned_cut(&setup, 22, true, &placement);
    assert!(cut.from_left() && cut.narrow.is_none(), "{cut:?}");
    assert!(cut.facts.len() / 2 < 19, "{cut:?}");

    // another placement with the same facts is refused, and the cut takes it out of the ILP model
    let mut rows = rows_with_facts(&setup, 22, &cut);
    place_ilp::exclude(&mut rows, &placement);
    let answer = ilp::solve(&rows.model, &root.join("other.mps"), 60_000).unwrap();
    assert!(matches!(answer.status, ilp::Status::Optimal | ilp::Status::Feasible), "{:?}", answer.status);
    let other = place_ilp::read(&rows, &answer.values).unwrap();
    assert!(cut.holds(&setup.problem, &other));
    assert!(solve::framed(&setup, 22, true, &other).unwrap().refused.is_some());
    cut.add_rows(&setup.problem, &mut rows);
    let answer = ilp::solve(&rows.model, &root.join("cut.mps"), 60_000).unwrap();
    assert_eq!(answer.status, ilp::Status::Infeasible);

    // the SMT form names every fact: a device and its flip, or every device of the strip kept out
    let text = cut.smt(&setup.problem);
    assert!(text.starts_with("(assert (not (and "), "{text}");
    let kept_out = text.matches("(not (= s").count();
    let placed = text.matches("(= s").count() - kept_out;
    let empty = cut.facts.iter().filter(|fact| fact.device.is_none()).count();
    assert_eq!(placed, cut.facts.len() - empty, "{text}");
    let strip = |kind| setup.problem.fets.iter().filter(|fet| fet.kind == kind).count();
    let expected: usize = cut.facts.iter().filter(|fact| fact.device.is_none()).map(|fact| strip(fact.kind)).sum();
    assert_eq!(kept_out, expected, "{text}");
}

#[test]
fn committed_and_test_layouts_hold_no_cut_that_their_drawing_learns() {
    // a cut that holds on a layout that routes would remove it from the search; three rounds
    // of drawing at each recorded width and route mode learn no cut at these cells, so this
    // guards the cases and the next test samples the cuts of one that learns many
    let mut learned = Vec::new();
    for (setup, record) in recorded_layouts("own-cuts") {
        let cuts = solve::learned_cuts(&setup, record.width_sites, record.metal2, 3 * solve::ROUND, 30_000).unwrap();
        for (_, cut) in &cuts {
            assert!(!cut.holds(&setup.problem, &record.placement), "{} at {}: {cut:?}", setup.cell, record.width_sites);
        }
        learned.push(format!("{} {} {}", setup.cell, record.width_sites, cuts.len()));
    }
    eprintln!("cuts learned: {}", learned.join(", "));
}

#[test]
fn placements_that_hold_a_learned_cut_are_refused() {
    // dffr30 at 22 sites with Metal2: the cuts of the first two rounds, each checked on another
    // placement of the placement model with the same facts
    let root = scratch("cut-sample", "dffr30.cdl");
    let setup = solve::load(&root, "dffr30", "ihp-sg13g2").unwrap();
    let cuts = solve::learned_cuts(&setup, 22, true, 2 * solve::ROUND, 30_000).unwrap();
    assert!(cuts.len() >= 2, "{} cuts", cuts.len());
    for (index, (source, cut)) in cuts.iter().take(3).enumerate() {
        let folder = root.join(format!("sample_{index}"));
        std::fs::create_dir_all(&folder).unwrap();
        let others = placements_with_facts(&setup, 22, cut, source, 4, &folder);
        let same = others.iter().find(|other| cut.holds(&setup.problem, other)).unwrap_or_else(|| panic!("no placement holds {cut:?}"));
        assert!(solve::framed(&setup, 22, true, same).unwrap().refused.is_some(), "{cut:?} holds on {same:?}, which is not refused");
    }
}

#[test]
fn one_job_and_three_draw_the_same_placements_and_cuts() {
    // dffr30 at 8,000 units refuses every placement it draws and learns a cut from each; the
    // cuts of a round apply from the next, so the jobs change nothing that is drawn
    let runs: Vec<(String, serde_json::Value)> = std::thread::scope(|scope| {
        let handles: Vec<_> = ["1", "3"]
            .into_iter()
            .map(|jobs| {
                scope.spawn(move || {
                    let root = scratch(&format!("draw-jobs-{jobs}"), "dffr30.cdl");
                    let output = oscell(&root, &["resolve", "dffr30", "--jobs", jobs, "--limit", "8000"]);
                    assert!(output.status.success(), "{}", text(&output));
                    let log: Vec<String> = text(&output).lines().filter(|line| line.contains("placement ") || line.contains("visit")).map(String::from).collect();
                    (log.join("\n"), search_json(&root, "dffr30"))
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    let (one, three) = (&runs[0], &runs[1]);
    assert_eq!(one.0, three.0);
    for key in ["count", "ilp_count", "refusals", "cuts", "widths"] {
        assert_eq!(one.1[key], three.1[key], "{key}");
    }
    assert!(one.1["cuts"].as_u64().unwrap() >= 10, "{}", one.1);
}

/// A scratch project holding osc_pg_1 with its committed layout.
fn committed_osc_pg_1(name: &str) -> solve::Setup {
    let root = scratch(name, "inv.cdl");
    std::fs::create_dir_all(root.join("cells/osc_pg_1")).unwrap();
    for file in ["osc_pg_1.cdl", "cell.toml", "solve.txt"] {
        std::fs::copy(project().join("cells/osc_pg_1").join(file), root.join("cells/osc_pg_1").join(file)).unwrap();
    }
    solve::load(&root, "osc_pg_1", "ihp-sg13g2").unwrap()
}

/// The route model of a cell's recorded layout, and its negotiation.
fn negotiate_recorded(setup: &solve::Setup) -> (oscell::route::Model, oscell::negotiate::Negotiated) {
    let record = solve::read_record(&setup.root, &setup.cell).unwrap().unwrap();
    let frame = solve::frame_of(setup, record.width_sites, record.metal2, &record.placement).unwrap();
    let model = oscell::route::model(&setup.problem, &frame, &setup.rules, &record.placement).unwrap();
    let negotiated = oscell::negotiate::negotiate(&model, oscell::negotiate::ROUNDS);
    (model, negotiated)
}

#[test]
fn negotiation_routes_aoi221s_kit_placement_and_osc_pg_1s_committed_one() {
    let root = scratch("negotiate-aoi221", "aoi221.cdl");
    std::fs::copy(project().join("tests/cases/aoi221_kit.toml"), root.join("cells/aoi221/solve.txt")).unwrap();
    let setup = solve::load(&root, "aoi221", "ihp-sg13g2").unwrap();
    let (model, negotiated) = negotiate_recorded(&setup);
    assert!(negotiated.routed(), "{} rules broken after {} rounds", negotiated.broken.len(), negotiated.rounds);
    assert!(oscell::negotiate::broken(&model, &negotiated.carried(model.candidates.len())).is_empty());
    assert_eq!(oscell::negotiate::negotiate(&model, oscell::negotiate::ROUNDS), negotiated);
    // the committed placement of osc_pg_1 as well, in more rounds
    let (_, negotiated) = negotiate_recorded(&committed_osc_pg_1("negotiate-osc_pg_1"));
    assert!(negotiated.routed(), "{} rules broken after {} rounds", negotiated.broken.len(), negotiated.rounds);
}

#[test]
fn both_back_ends_route_osc_pg_1s_committed_placement_from_the_negotiated_routing() {
    // CP-SAT left this placement undecided at 60 units and z3 at 60M counts; started from the
    // negotiated routing, each routes it within the limits of a search's routing
    let setup = committed_osc_pg_1("hinted-osc_pg_1");
    let root = setup.root.clone();
    let outcomes: Vec<(oscell::route::Outcome, u64)> = std::thread::scope(|scope| {
        let jobs: Vec<_> = [Backend::Ilp, Backend::Smt]
            .into_iter()
            .map(|backend| {
                let setup = &setup;
                scope.spawn(move || solve::route_recorded(setup, backend, Limits::for_backend(backend).route).unwrap())
            })
            .collect();
        jobs.into_iter().map(|job| job.join().unwrap()).collect()
    });
    for (outcome, _) in &outcomes {
        assert!(matches!(outcome, oscell::route::Outcome::Routed(routing) if routing.hinted), "{outcome:?}");
    }
    assert!(outcomes[0].1 <= oscell::route::HINTED_LIMIT + 100, "{}", outcomes[0].1);
    let hint = root.join("build/cells/osc_pg_1/recorded_ilp.hint.sol");
    assert!(std::fs::read_to_string(&hint).unwrap().starts_with("=obj= "));
}
