use std::path::{Path, PathBuf};
use std::process::Command;

use oscell::cellspec::CellSpec;
use oscell::cellviews::{datasheet, lef_size, verilog, write_views, Fo4Values, FAST, KIT_LIBERTY, SLOW, TYPICAL};
use oscell::liberty::Liberty;

// FIXTURES

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

fn spec() -> CellSpec {
    CellSpec::load(&root(), "osc_pg_1").unwrap()
}

fn sample_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/osc_sample.lib")).unwrap()
}

fn fo4_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/fo4_sample.csv")).unwrap()
}

fn fo4() -> Fo4Values {
    Fo4Values::parse(&fo4_text(), "fo4_sample.csv").unwrap()
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty()).unwrap_or_else(|| "/opt/pdk".into()))
}

fn kit() -> Liberty {
    Liberty::read(&pdk_root().join(KIT_LIBERTY)).unwrap_or_else(|error| panic!("the kit's typical Liberty is needed: {error}"))
}

fn scaled(word: &str, factor: f64) -> String {
    let value: f64 = word.trim().parse().unwrap();
    format!("{}", (value * factor * 1e6).round() / 1e6)
}

/// The sample at another corner: tables, capacitances and leakage scaled, names and conditions changed.
fn corner_text(corner: &str, voltage: &str, temperature: &str, delay: f64) -> String {
    let mut lines = Vec::new();
    for line in sample_text().replace("typ_1p20V_25C", corner).lines() {
        let body = line.trim_start();
        let indent = &line[..line.len() - body.len()];
        let attribute = body.split_once(" : ").map(|(name, value)| (name, value.trim_end_matches(';')));
        let changed = if let Some(rest) = body.strip_prefix('"') {
            let (row, tail) = rest.split_once('"').unwrap();
            let row: Vec<String> = row.split(',').map(|word| scaled(word, delay)).collect();
            format!("{indent}\"{}\"{tail}", row.join(", "))
        } else {
            match attribute {
                Some(("capacitance" | "rise_capacitance" | "fall_capacitance", value)) => format!("{indent}{} : {};", body.split(' ').next().unwrap(), scaled(value, 1.04)),
                Some(("value" | "cell_leakage_power", value)) => format!("{indent}{} : {};", body.split(' ').next().unwrap(), scaled(value, 9.0)),
                Some(("voltage" | "nom_voltage", _)) => format!("{indent}{} : {voltage};", body.split(' ').next().unwrap()),
                Some(("temperature" | "nom_temperature", _)) => format!("{indent}{} : {temperature};", body.split(' ').next().unwrap()),
                _ => line.to_string(),
            }
        };
        lines.push(changed);
    }
    lines.join("\n") + "\n"
}

fn libs() -> Vec<(String, Liberty)> {
    vec![
        (TYPICAL.to_string(), Liberty::parse(&sample_text(), "osc_typ_1p20V_25C.lib").unwrap()),
        (SLOW.to_string(), Liberty::parse(&corner_text(SLOW, "1.08", "125", 1.5), "osc_slow_1p08V_125C.lib").unwrap()),
    ]
}

fn scratch(name: &str) -> PathBuf {
    let folder = root().join("build/tests/views").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn run(program: &str, arguments: &[&str], folder: &Path) -> (String, String) {
    let output = Command::new(program)
        .args(arguments)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("{program} must be on PATH for this test: {error}"));
    let (out, err) = (String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string());
    assert!(output.status.success(), "{program} {}: {}\n{out}\n{err}", arguments.join(" "), output.status);
    (out, err)
}

// VERILOG

#[test]
fn verilog_has_one_path_per_timing_group() {
    let libs = libs();
    let text = verilog(&spec(), &libs[0].1).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "// Generate and propagate of one adder bit.");
    assert!(lines[1].starts_with("// Written by `oscell views osc_pg_1` from cells/osc_pg_1/cell.toml and lib/osc_typ_1p20V_25C.lib"), "{}", lines[1]);
    assert!(lines[1].contains("input slew of 0.0966 ns and a load of 0.0234 pF"), "{}", lines[1]);
    assert_eq!(lines[2..5], ["`timescale 1ns/1ps", "`celldefine", "module osc_pg_1 (A, B, G, P);"]);
    assert_eq!(*lines.last().unwrap(), "`endcelldefine");
    assert!(text.contains("  assign G = A & B;\n  assign P = A ^ B;\n"));
    assert!(!text.contains("VDD") && !text.contains("VSS"));

    let paths: Vec<&str> = lines.iter().map(|line| line.trim()).filter(|line| line.contains("=>")).collect();
    assert_eq!(
        paths,
        [
            "if ((B == 1'b1)) (A +=> G) = (0.1660, 0.1160);",
            "if ((A == 1'b1)) (B +=> G) = (0.1450, 0.1000);",
            "if ((B == 1'b0)) (A +=> P) = (0.1720, 0.1250);",
            "if ((B == 1'b1)) (A -=> P) = (0.1620, 0.1190);",
            "if ((A == 1'b0)) (B +=> P) = (0.1760, 0.1280);",
            "if ((A == 1'b1)) (B -=> P) = (0.1660, 0.1220);",
        ]
    );

    // each delay lies inside the range of its table
    let cell = libs[0].1.cell("osc_pg_1").unwrap();
    let groups: Vec<_> = ["G", "P"].iter().flat_map(|pin| cell.pin(pin).unwrap().timing()).collect();
    assert_eq!(groups.len(), paths.len());
    for (group, path) in groups.iter().zip(&paths) {
        let sense = if group.timing_sense().unwrap() == "positive_unate" { "+=>" } else { "-=>" };
        assert!(path.contains(sense), "{path}");
        let (rise, fall) = path.split_once(" = (").unwrap().1.trim_end_matches(");").split_once(", ").unwrap();
        for (value, table) in [(rise, group.cell_rise().unwrap()), (fall, group.cell_fall().unwrap())] {
            let value: f64 = value.parse().unwrap();
            assert!(table.least() <= value && value <= table.greatest(), "{path}");
        }
    }
}

#[test]
fn verilog_compiles_and_simulates_in_icarus() {
    let folder = scratch("icarus");
    std::fs::write(folder.join("osc_pg_1.v"), verilog(&spec(), &libs()[0].1).unwrap()).unwrap();
    run("iverilog", &["-o", "plain.vvp", "osc_pg_1.v"], &folder);
    run("iverilog", &["-g2012", "-gspecify", "-o", "specify.vvp", "osc_pg_1.v"], &folder);

    // G follows A after the A-to-G rise delay of 166 ps, with B held at 1
    let bench = "`timescale 1ns/1ps\nmodule bench;\n  reg A = 0, B = 1;\n  wire G, P;\n  osc_pg_1 under_test (.A(A), .B(B), .G(G), .P(P));\n  \
                 initial begin\n    #1 A = 1;\n    #0.165 $display(\"before %b\", G);\n    #0.002 $display(\"after %b\", G);\n    $finish;\n  end\nendmodule\n";
    std::fs::write(folder.join("bench.v"), bench).unwrap();
    run("iverilog", &["-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", "osc_pg_1.v"], &folder);
    let (out, _) = run("vvp", &["-n", "bench.vvp"], &folder);
    assert!(out.contains("before 0") && out.contains("after 1"), "{out}");
}

#[test]
fn verilog_reads_in_yosys() {
    let folder = scratch("yosys");
    std::fs::write(folder.join("osc_pg_1.v"), verilog(&spec(), &libs()[0].1).unwrap()).unwrap();
    let (out, err) = run("yosys", &["-p", "read_verilog -specify osc_pg_1.v; hierarchy -top osc_pg_1; select -count t:$specify2"], &folder);
    assert!(out.contains("6 objects."), "{out}");

    // Yosys keeps real-valued path delays as strings and warns of each; any other warning fails.
    let others: Vec<&str> = out.lines().chain(err.lines()).filter(|line| line.contains("Warning:") && !line.contains("Replacing floating point parameter")).collect();
    assert!(others.is_empty(), "{others:?}");
}

#[test]
fn verilog_refuses_a_wrong_sense() {
    let text = sample_text().replacen("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1);
    let error = verilog(&spec(), &Liberty::parse(&text, "sense.lib").unwrap()).unwrap_err();
    assert!(error.contains("A to G at B = 1 is negative_unate, but the function makes it positive_unate"), "{error}");
    let text = sample_text().replacen("related_pin : \"B\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when : \"A\";", "related_pin : \"A\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when : \"B\";", 1);
    let error = verilog(&spec(), &Liberty::parse(&text, "twice.lib").unwrap()).unwrap_err();
    assert!(error.contains("a second timing group for A to G at B = 1"), "{error}");
    let text = sample_text().replace("      timing () {", "      unused_timing () {");
    let error = verilog(&spec(), &Liberty::parse(&text, "none.lib").unwrap()).unwrap_err();
    assert!(error.contains("osc_pg_1 has no timing groups"), "{error}");
    let text = sample_text().replacen("function : \"(A&B)\";", "function : \"(A|B)\";", 1);
    let error = verilog(&spec(), &Liberty::parse(&text, "function.lib").unwrap()).unwrap_err();
    assert!(error.contains("function of G is \"(A|B)\""), "{error}");
}

/// The text without the nth group (from 1) that opens with this line.
fn without_group(text: &str, opening: &str, nth: usize) -> String {
    let mut lines = Vec::new();
    let (mut seen, mut skipping) = (0, false);
    let closing = format!("{}}}", &opening[..opening.len() - opening.trim_start().len()]);
    for line in text.lines() {
        if line == opening {
            seen += 1;
            skipping = seen == nth;
        }
        if !skipping {
            lines.push(line);
        } else if line == closing {
            skipping = false;
        }
    }
    lines.join("\n") + "\n"
}

// DATASHEET

#[test]
fn datasheet_has_every_section() {
    let page = datasheet(&spec(), &libs(), &kit(), &fo4(), (6.24, 3.78)).unwrap();
    assert!(page.starts_with("# osc_pg_1\n\nGenerate and propagate of one adder bit. The cell computes G = A & B and P = A ^ B.\n"), "{page}");
    let headings: Vec<&str> = page.lines().filter(|line| line.starts_with('#')).collect();
    assert_eq!(
        headings,
        [
            "# osc_pg_1",
            "## Pins",
            "## Area",
            "## Delay",
            "### typ_1p20V_25C (1.2 V, 25 C)",
            "### slow_1p08V_125C (1.08 V, 125 C)",
            "## Energy",
            "## Leakage",
            "## FO4 comparison",
            "## Figures"
        ]
    );
    for row in [
        "| A | input | 3.21 | 3.34 |",
        "| P | output | A ^ B | 300.0 | 300.0 |",
        "| sg13g2_xor2_1 | 14.5152 |",
        "| sg13g2_and2_1 | 9.0720 |",
        "| A to G | B = 1 | positive unate | 166.0 | 116.0 | 1224.0 | 695.0 |",
        "| A to P | B = 1 | negative unate | 243.0 | 178.5 | 1890.0 | 1084.5 |",
        "| A to G | B = 1 | 2.20 | 1.20 | 3.30 | 1.80 |",
        "| A = 0, B = 1 | 185.2 | 1666.8 |",
        "| Mean | 180.5 | 1624.5 |",
        "| A to P, B = 0 | sg13g2_xor2_1 | slow_1p08V_125C | 142.7 | 164.8 | 0.87 | 129.0 | 149.7 | 0.86 |",
        "| typ_1p20V_25C | 32.4 | 27.9 |",
    ] {
        assert!(page.contains(row), "missing {row}\n{page}");
    }
    assert!(page.contains("input slew of 96.6 ps, with a load of 23.4 fF and with the largest load of the tables, 300 fF"));
    assert!(page.contains("`oscell char osc_pg_1 --corner slow_1p08V_125C`") && page.contains("build/extracted/osc_pg_1.spice"));
    assert!(page.contains("`signoff sim signoff/osc_cells.toml fo4` for the cell and `signoff sim signoff/osc_cells.toml fo4_kit` for the kit cells") && page.contains("lib/osc_slow_1p08V_125C.lib"));
    assert!(!page.contains("fast_1p32V_m40C"));

    // the fast corner adds FO4 rows only
    let mut with_fast = libs();
    with_fast.push((FAST.to_string(), Liberty::parse(&corner_text(FAST, "1.32", "-40", 0.7), "osc_fast_1p32V_m40C.lib").unwrap()));
    let page = datasheet(&spec(), &with_fast, &kit(), &fo4(), (6.24, 3.78)).unwrap();
    assert!(page.contains("| A to G, B = 1 | sg13g2_and2_1 | fast_1p32V_m40C | 52.8 | 58.2 | 0.91 |"), "{page}");
    assert!(page.contains("| fast_1p32V_m40C | 24.0 | 20.6 |"));
    assert!(!page.contains("### fast"));
}

/// Swaps the third and fifth load of every table, so that the largest load is no longer last.
fn loads_reordered(text: &str) -> String {
    let mut lines = Vec::new();
    for line in text.lines() {
        let body = line.trim_start();
        let indent = &line[..line.len() - body.len()];
        let swapped = |row: &str| {
            let mut words: Vec<&str> = row.split(", ").collect();
            words.swap(2, 4);
            words.join(", ")
        };
        if let Some(rest) = body.strip_prefix("index_2 (\"") {
            let (row, tail) = rest.split_once('"').unwrap();
            lines.push(format!("{indent}index_2 (\"{}\"{tail}", swapped(row)));
        } else if let Some(rest) = body.strip_prefix('"') {
            let (row, tail) = rest.split_once('"').unwrap();
            lines.push(format!("{indent}\"{}\"{tail}", swapped(row)));
        } else {
            lines.push(line.to_string());
        }
    }
    lines.join("\n") + "\n"
}

#[test]
fn largest_load_in_either_order() {
    let reordered: Vec<(String, Liberty)> = libs()
        .into_iter()
        .map(|(corner, lib)| {
            let text = if corner == TYPICAL { sample_text() } else { corner_text(SLOW, "1.08", "125", 1.5) };
            (corner, Liberty::parse(&loads_reordered(&text), &lib.file).unwrap())
        })
        .collect();
    assert_eq!(reordered[0].1.cell("osc_pg_1").unwrap().pin("G").unwrap().timing()[0].cell_rise().unwrap().index_2, [0.001, 0.0234, 0.3, 0.18, 0.0648]);
    let page = datasheet(&spec(), &libs(), &kit(), &fo4(), (6.24, 3.78)).unwrap();
    assert_eq!(datasheet(&spec(), &reordered, &kit(), &fo4(), (6.24, 3.78)).unwrap(), page);
    assert_eq!(verilog(&spec(), &reordered[0].1).unwrap(), verilog(&spec(), &libs()[0].1).unwrap());
}

#[test]
fn datasheet_refuses_missing_or_wrong_figures() {
    let (spec, kit, size) = (spec(), kit(), (6.24, 3.78));

    let typical_only = &libs()[..1];
    let error = datasheet(&spec, typical_only, &kit, &fo4(), size).unwrap_err();
    assert!(error.contains("no slow corner"), "{error}");

    let text: String = fo4_text().lines().filter(|line| !line.starts_with("osc_pg_1_g_kit_fall,")).map(|line| format!("{line}\n")).collect();
    let error = datasheet(&spec, &libs(), &kit, &Fo4Values::parse(&text, "fo4.csv").unwrap(), size).unwrap_err();
    assert_eq!(error, "fo4.csv: no row osc_pg_1_g_kit_fall");

    let text: String = fo4_text().lines().filter(|line| !line.contains(",fast_1p32V_m40C,")).map(|line| format!("{line}\n")).collect();
    let mut with_fast = libs();
    with_fast.push((FAST.to_string(), Liberty::parse(&corner_text(FAST, "1.32", "-40", 0.7), "osc_fast_1p32V_m40C.lib").unwrap()));
    let error = datasheet(&spec, &with_fast, &kit, &Fo4Values::parse(&text, "fo4.csv").unwrap(), size).unwrap_err();
    assert!(error.contains("has no value at corner fast_1p32V_m40C"), "{error}");

    let error = datasheet(&spec, &libs(), &kit, &fo4(), (6.24, 3.9)).unwrap_err();
    assert!(error.contains("area 23.5872 um2 of osc_pg_1 at typ_1p20V_25C differs from the LEF size 6.24 x 3.9"), "{error}");
    assert!(datasheet(&spec, &libs(), &kit, &fo4(), (6.2402, 3.78)).is_ok());

    let swapped = vec![libs().remove(1), libs().remove(0)];
    assert!(datasheet(&spec, &swapped, &kit, &fo4(), size).is_ok());
    let misnamed = vec![(TYPICAL.to_string(), libs().remove(1).1), libs().remove(1)];
    assert!(datasheet(&spec, &misnamed, &kit, &fo4(), size).unwrap_err().contains("library osc_slow_1p08V_125C is given as corner typ_1p20V_25C"));

    // the grid point of the typical corner must be a point of every slow table
    for (loads, expected) in [("0.001, 0.025, 0.0648, 0.18, 0.3", "cell_rise has no load 0.0234"), ("0.001, 0.0234, 0.0648, 0.18, 0.35", "cell_rise does not end at load 0.3")] {
        let slow = corner_text(SLOW, "1.08", "125", 1.5).replacen("0.001, 0.0234, 0.0648, 0.18, 0.3", loads, 1);
        let error = datasheet(&spec, &[libs().remove(0), (SLOW.to_string(), Liberty::parse(&slow, "slow.lib").unwrap())], &kit, &fo4(), size).unwrap_err();
        assert!(error.contains(expected), "{error}");
    }

    // a pin or an arc missing at the slow corner
    let slow = corner_text(SLOW, "1.08", "125", 1.5).replacen("      capacitance : 0.003172;\n", "", 1);
    let lib = Liberty::parse(&slow, "slow.lib").unwrap();
    let error = datasheet(&spec, &[libs().remove(0), (SLOW.to_string(), lib)], &kit, &fo4(), size).unwrap_err();
    assert!(error.contains("cell osc_pg_1 pin B has no capacitance"), "{error}");
    let slow = without_group(&corner_text(SLOW, "1.08", "125", 1.5), "      timing () {", 2);
    let error = datasheet(&spec, &[libs().remove(0), (SLOW.to_string(), Liberty::parse(&slow, "slow.lib").unwrap())], &kit, &fo4(), size).unwrap_err();
    assert_eq!(error, "slow.lib: no timing group for B to G at A = 1");
    let slow = without_group(&corner_text(SLOW, "1.08", "125", 1.5), "      internal_power () {", 6);
    let error = datasheet(&spec, &[libs().remove(0), (SLOW.to_string(), Liberty::parse(&slow, "slow.lib").unwrap())], &kit, &fo4(), size).unwrap_err();
    assert_eq!(error, "slow.lib: no internal_power group for B to P at A = 1");
    let slow = corner_text(SLOW, "1.08", "125", 1.5).replacen("      when : \"A&B\";\n      value", "      when : \"!B&!A\";\n      value", 1);
    let error = datasheet(&spec, &[libs().remove(0), (SLOW.to_string(), Liberty::parse(&slow, "slow.lib").unwrap())], &kit, &fo4(), size).unwrap_err();
    assert!(error.contains("no leakage_power group at A = 1, B = 1 of osc_pg_1"), "{error}");
}

// FO4 VALUES

#[test]
fn fo4_values_by_header() {
    let values = fo4();
    assert_eq!(values.value("osc_pg_1_p_kit_rise", SLOW).unwrap(), 164.8);
    assert_eq!(values.value("fo4_inv_fall", FAST).unwrap(), 20.6);

    // columns in another order, an unknown column, a quoted where with conditions
    let text = "value,note,unit,where,row\n41.5,\"first, run\",ps,\"typ_1p20V_25C vdd=1.2\",osc_pg_1_g_rise\n";
    assert_eq!(Fo4Values::parse(text, "moved.csv").unwrap().value("osc_pg_1_g_rise", TYPICAL).unwrap(), 41.5);

    // a row given twice at a corner is refused, as the FO4 comparison refuses it
    for (first, second) in [("41.5", "47.25"), ("47.25", "41.5"), ("41.5", "41.5")] {
        let text = format!("row,where,value,unit,netlist\nosc_pg_1_g_rise,{TYPICAL},{first},ps,layout\nosc_pg_1_g_rise,{TYPICAL},{second},ps,layout\n");
        let error = Fo4Values::parse(&text, "twice.csv").unwrap_err();
        assert!(error.contains("twice.csv:3: osc_pg_1_g_rise at typ_1p20V_25C is given twice"), "{error}");
    }
}

#[test]
fn fo4_values_refuse_garbled_lines() {
    let header = "row,where,value,unit,netlist\n";
    let cases = [
        (format!("{header}osc_pg_1_g_rise,{TYPICAL},41.5,ps\n"), "bad.csv:2: 4 fields where the header has 5"),
        (format!("{header}osc_pg_1_g_rise,{TYPICAL},41.5,ps,layout\nosc_pg_1_g_fall,\"{TYPICAL},39,ps,layout\n"), "bad.csv:3: a quote is not closed"),
        (format!("{header}osc_pg_1_g_rise,{TYPICAL},fast,ps,layout\n"), "bad.csv:2: value 'fast' of osc_pg_1_g_rise is not a number"),
        (format!("{header}osc_pg_1_g_rise,{TYPICAL},,ps,layout\n"), "bad.csv:2: value '' of osc_pg_1_g_rise is not a number"),
        (format!("{header}osc_pg_1_g_rise,{TYPICAL},0.0415,ns,layout\n"), "bad.csv:2: osc_pg_1_g_rise is in 'ns', where the datasheet takes ps"),
        ("row,corner,value\nosc_pg_1_g_rise,typ,1\n".to_string(), "bad.csv:1: no column 'where' in the header"),
        (String::new(), "bad.csv: empty"),
    ];
    for (text, expected) in cases {
        assert_eq!(Fo4Values::parse(&text, "bad.csv").unwrap_err(), expected);
    }
    let values = fo4();
    assert_eq!(values.value("osc_pg_1_x_rise", TYPICAL).unwrap_err(), "fo4_sample.csv: no row osc_pg_1_x_rise");
    let text = format!("{header}osc_pg_1_g_rise,{TYPICAL},-0.5,ps,layout\n");
    assert_eq!(Fo4Values::parse(&text, "bad.csv").unwrap().delay("osc_pg_1_g_rise", TYPICAL).unwrap_err(), "bad.csv: osc_pg_1_g_rise at typ_1p20V_25C is -0.5 ps, not a delay");
    assert!(values.value("osc_pg_1_p_rise", "nokit_corner").unwrap_err().contains("has no value at corner nokit_corner"));
}

// FILES

fn lay_out_project(name: &str) -> PathBuf {
    let folder = scratch(name);
    let copy = |from: &str, to: &str| {
        std::fs::create_dir_all(folder.join(to).parent().unwrap()).unwrap();
        std::fs::copy(root().join(from), folder.join(to)).unwrap();
    };
    copy("cells/osc_pg_1/cell.toml", "cells/osc_pg_1/cell.toml");
    copy("cells/osc_pg_1/osc_pg_1.cdl", "cells/osc_pg_1/osc_pg_1.cdl");
    copy("tests/cases/osc_pg_1_sample.lef", "build/lef/osc_pg_1.lef");
    copy("tests/cases/fo4_sample.csv", "build/bench/fo4.csv");
    copy("tests/cases/osc_sample.lib", "build/lib/osc_typ_1p20V_25C.lib");
    std::fs::write(folder.join("build/lib/osc_slow_1p08V_125C.lib"), corner_text(SLOW, "1.08", "125", 1.5)).unwrap();
    std::fs::write(folder.join("build/lib/osc_fast_1p32V_m40C.lib"), corner_text(FAST, "1.32", "-40", 0.7)).unwrap();
    folder
}

#[test]
fn writes_both_views() {
    let folder = lay_out_project("project");
    write_views(&folder, "osc_pg_1").unwrap();
    let written = std::fs::read_to_string(folder.join("build/verilog/osc_pg_1.v")).unwrap();
    assert_eq!(written, verilog(&spec(), &libs()[0].1).unwrap());
    let page = std::fs::read_to_string(folder.join("build/doc/datasheets/osc_pg_1.md")).unwrap();
    assert!(page.starts_with("# osc_pg_1\n") && page.contains("| fast_1p32V_m40C | 24.0 | 20.6 |"), "{page}");
    assert_eq!(lef_size(&folder.join("build/lef/osc_pg_1.lef"), "osc_pg_1").unwrap(), (6.24, 3.78));
    assert!(lef_size(&folder.join("build/lef/osc_pg_1.lef"), "osc_nokit_1").unwrap_err().contains("no SIZE in MACRO osc_nokit_1"));

    // without any one corner's Liberty nothing is written
    for corner in [SLOW, FAST] {
        let folder = lay_out_project(&format!("no_{corner}"));
        std::fs::remove_file(folder.join(format!("build/lib/osc_{corner}.lib"))).unwrap();
        let error = write_views(&folder, "osc_pg_1").unwrap_err();
        assert!(error.contains(&format!("osc_{corner}.lib")), "{error}");
        assert!(!folder.join("build/verilog").exists() && !folder.join("build/doc").exists());
    }

    let folder = lay_out_project("no_fo4");
    std::fs::remove_file(folder.join("build/bench/fo4.csv")).unwrap();
    assert!(write_views(&folder, "osc_pg_1").unwrap_err().contains("fo4.csv"));
}
