// Characteriser runs on a test inverter, and the inputs that must stop it.

use std::path::{Path, PathBuf};
use std::process::Command;

fn project() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

/// A scratch project with the inverter of tests/cases as its only cell, extracted and written.
fn scratch(name: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("oscell-char-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    for folder in ["cells/inv", "build/extracted", "build/lef", "signoff"] {
        std::fs::create_dir_all(root.join(folder)).unwrap();
    }
    let cases = project().join("tests/cases");
    for (from, to) in [
        ("inv.cdl", "cells/inv/inv.cdl"),
        ("inv.toml", "cells/inv/cell.toml"),
        ("inv_extracted.spice", "build/extracted/inv.spice"),
        ("inv.lef", "build/lef/inv.lef"),
    ] {
        std::fs::copy(cases.join(from), root.join(to)).unwrap();
    }
    std::fs::copy(project().join("signoff/osc_cells.limits.toml"), root.join("signoff/osc_cells.limits.toml")).unwrap();
    root
}

fn char(root: &Path, extra: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_oscell")).args(["char", "inv", "--corner", "typ_1p20V_25C", "--root"]).arg(root).args(extra).output().unwrap();
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

fn replace(root: &Path, file: &str, from: &str, to: &str) {
    let path = root.join(file);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains(from), "{from} not in {file}");
    std::fs::write(&path, text.replace(from, to)).unwrap();
}

#[test]
fn inverter_is_characterised() {
    let root = scratch("inverter");
    let (ok, text) = char(&root, &[]);
    assert!(ok, "{text}");
    assert!(text.contains("50 transients, 50 edges"), "{text}");
    assert!(text.contains("state check of 1 states at 25 grid points in 0 more transients, 0 states added"), "{text}");
    let counts = std::fs::read_to_string(root.join("build/char/typ_1p20V_25C/inv.counts")).unwrap();
    assert!(counts.contains("check_points 25\ncheck_states 1\ncheck_transients 0\ncheck_added 0\n"), "{counts}");
    let cell = std::fs::read_to_string(root.join("build/char/typ_1p20V_25C/inv.lib")).unwrap();
    assert_eq!(cell.matches("timing ()").count(), 1);
    assert!(cell.contains("timing_sense : negative_unate;"));
    assert!(!cell.contains("sdf_cond"), "an arc without side inputs has no when");
    assert_eq!(cell.matches("leakage_power ()").count(), 2);
    assert!(cell.contains("area : 5.4432;"));
    let states = std::fs::read_to_string(root.join("build/char/typ_1p20V_25C/inv.states")).unwrap();
    assert!(states.contains("kept inv A->Y negative - : the only sensitising state"), "{states}");

    let library = Command::new(env!("CARGO_BIN_EXE_oscell")).args(["lib", "typ_1p20V_25C", "inv", "--root"]).arg(&root).output().unwrap();
    assert!(library.status.success());
    let text = std::fs::read_to_string(root.join("build/lib/osc_typ_1p20V_25C.lib")).unwrap();
    assert!(text.starts_with("/* Written by `oscell lib typ_1p20V_25C inv`"));
    assert!(text.contains("library (osc_typ_1p20V_25C) {") && text.contains("nom_voltage : 1.2;"));
}

#[test]
fn missing_or_garbled_netlist_fails() {
    let root = scratch("missing");
    std::fs::remove_file(root.join("build/extracted/inv.spice")).unwrap();
    let (ok, text) = char(&root, &[]);
    assert!(!ok && text.contains("run signoff extract first"), "{text}");

    let root = scratch("garbled");
    replace(&root, "build/extracted/inv.spice", "Cw2 A Y 7.2e-17", "Cw2 A Y 7.2x-17");
    let (ok, text) = char(&root, &[]);
    assert!(!ok && text.contains("inv.spice:7: bad value '7.2x-17'"), "{text}");

    let root = scratch("stray");
    replace(&root, "build/extracted/inv.spice", "Cw3 VDD Y", "Lw3 VDD Y");
    let (ok, text) = char(&root, &[]);
    assert!(!ok && text.contains("inv.spice:8: line not understood"), "{text}");

    let root = scratch("no-ends");
    replace(&root, "build/extracted/inv.spice", ".ends inv", "");
    let (ok, text) = char(&root, &[]);
    assert!(!ok && text.contains("no .ends"), "{text}");

    let root = scratch("ports");
    replace(&root, "build/extracted/inv.spice", ".subckt inv A Y VDD VSS", ".subckt inv Y A VDD VSS");
    let (ok, text) = char(&root, &[]);
    assert!(!ok && text.contains("differ from the schematic's"), "{text}");
}

#[test]
fn missing_tool_kit_or_corner_fails() {
    let root = scratch("tools");
    let output = Command::new(env!("CARGO_BIN_EXE_oscell"))
        .args(["char", "inv", "--corner", "typ_1p20V_25C", "--root"])
        .arg(&root)
        .env("PATH", "")
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("ngspice"));
    assert!(!root.join("build/char/typ_1p20V_25C/inv.lib").exists());

    let (ok, text) = char(&root, &["--kit", "nokit"]);
    assert!(!ok && text.contains("kit nokit is not supported"), "{text}");

    let output = Command::new(env!("CARGO_BIN_EXE_oscell")).args(["char", "inv", "--corner", "nocorner", "--root"]).arg(&root).output().unwrap();
    assert!(!output.status.success());
}

#[test]
fn count_limits_stop_the_run() {
    let root = scratch("limits");
    let (ok, text) = char(&root, &["--edges", "1"]);
    assert!(!ok && text.contains("2 edges, over the limit of 1"), "{text}");
    let (ok, text) = char(&root, &["--transients", "9"]);
    assert!(!ok && text.contains("10 transients, over the limit of 9"), "{text}");

    // the search fits, the grid does not: the run stops between the two, inside ngspice
    let (ok, text) = char(&root, &["--transients", "49"]);
    assert!(!ok && text.contains("50 transients, over the limit of 49"), "{text}");

    let (ok, text) = char(&root, &["--points", "20"]);
    assert!(!ok && text.contains("over the limit of 20"), "{text}");
}
