// Solver, proof and writer tests on the netlists in tests/cases, with the kit's rules and z3.

use std::path::{Path, PathBuf};
use std::process::Command;

use oscell::frame::{Element, Frame, Layer};
use oscell::geom::union_area;
use oscell::layout;
use oscell::solve::{self, Limits, Proof};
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

fn text(output: &std::process::Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn inverter_solves_and_proves() {
    let root = scratch("inverter", "inv.cdl");
    let setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    let report = solve::solve(&setup, Limits::default()).unwrap();
    assert_eq!(report.record.width_sites, 3);
    assert_eq!(report.proof, Proof::Placement);
    assert!(oscell(&root, &["proof", "inv"]).status.success());

    // expected antenna data from the sizes: gate (0.74 + 1.12) x 0.13; drain 0.74 and 1.12 wide, each 0.34 long
    // from the gate edge to the end of the diffusion (0.255 + 0.08 + 0.07 - 0.065)
    assert!(oscell(&root, &["write", "inv"]).status.success());
    let lef = std::fs::read_to_string(root.join("build/lef/inv.lef")).unwrap();
    assert!(lef.contains("ANTENNAGATEAREA 0.2418 LAYER Metal1"), "{lef}");
    assert!(lef.contains("ANTENNADIFFAREA 0.6324 LAYER Metal1"), "{lef}");
    assert!(lef.contains("ANTENNAMODEL OXIDE1"), "{lef}");
}

#[test]
fn lone_gate_pin_is_grown_to_its_area() {
    let root = scratch("lone-pin", "inv.cdl");
    let mut setup = solve::load(&root, "inv", "ihp-sg13g2").unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, 3, false).unwrap();
    let pad = frame.items.iter().find(|item| matches!(item.element, Element::Pad { shift: 0, .. })).unwrap();
    let pad_area = pad.rects(Layer::Metal1).next().unwrap().area();
    // one 5 nm step of the pad's side past its own area
    setup.rules.metal1_area = pad_area + setup.rules.grid * pad.rects(Layer::Metal1).next().unwrap().height();
    let report = solve::solve(&setup, Limits::default()).unwrap();
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, report.solution.sites, report.solution.metal2).unwrap();
    let cell = layout::build(&setup.problem, &setup.rules, &setup.template, &frame, &report.solution).unwrap();
    let input = setup.problem.nets.iter().position(|net| net == "A").unwrap();
    let rects = cell.metal1_of(input);
    assert!(rects.len() > 1, "the pad was not grown: {rects:?}");
    assert!(union_area(&rects) >= setup.rules.metal1_area);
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
        assert!(oscell(&root, &["solve", "inv"]).status.success());
        assert!(oscell(&root, &["write", "inv"]).status.success());
        images.push(std::fs::read(root.join("build/gds/inv.gds")).unwrap());
    }
    assert_eq!(images[0], images[1]);
}

#[test]
fn garbled_netlist_fails_with_its_line() {
    let root = scratch("garbled", "garbled.cdl");
    let output = oscell(&root, &["solve", "garbled"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("garbled.cdl:4"), "{}", text(&output));
}

#[test]
fn missing_rule_key_fails_with_its_name() {
    let root = scratch("missing-key", "inv.cdl");
    let terms = std::fs::read_to_string(root.join("tech/rule_terms.toml")).unwrap();
    std::fs::write(root.join("tech/rule_terms.toml"), terms.replace("key = \"Cnt_f\"", "key = \"Cnt_nokey\"")).unwrap();
    let output = oscell(&root, &["solve", "inv"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("Cnt_nokey"), "{}", text(&output));
}

#[test]
fn unknown_kit_fails() {
    let root = scratch("nokit", "inv.cdl");
    let output = oscell(&root, &["solve", "inv", "--kit", "nokit"]);
    assert!(!output.status.success());
    assert!(text(&output).contains("nokit"), "{}", text(&output));
}

#[test]
fn missing_solver_fails_without_a_proof() {
    let root = scratch("no-z3", "inv.cdl");
    let output = Command::new(env!("CARGO_BIN_EXE_oscell"))
        .args(["solve", "inv", "--root"])
        .arg(&root)
        .env("OSCELL_Z3", root.join("no-such-z3"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(text(&output).contains("no-such-z3"), "{}", text(&output));
    assert!(!root.join("build/cells/inv/proof.txt").exists());
    assert!(!oscell(&root, &["proof", "inv"]).status.success());
}

#[test]
fn count_limit_too_small_fails_without_a_proof() {
    let root = scratch("small-limit", "inv2.cdl");
    let output = oscell(&root, &["solve", "inv2", "--limit", "10"]);
    assert!(!output.status.success(), "{}", text(&output));
    assert!(!root.join("build/cells/inv2/proof.txt").exists());

    // a layout, but a proof that cannot be decided: reported, and the proof test fails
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
fn two_inverters_need_metal2() {
    // both outputs cross the gate row, and one run of gates lets Metal1 through only once
    let root = scratch("two-inverters", "inv2.cdl");
    let setup = solve::load(&root, "inv2", "ihp-sg13g2").unwrap();
    let report = solve::solve(&setup, Limits::default()).unwrap();
    assert_eq!(report.record.width_sites, 4);
    assert!(report.solution.metal2);
    assert!(report.solution.metal2_length > 0);
}
