use std::path::Path;
use std::process::{Command, Output};

const USAGE: &str = "usage: oscell resolve CELL";

// FIXTURES

/// Runs oscell on an empty root, given both as --root and as the working folder, and
/// fails if anything was written there.
fn oscell(case: &str, words: &[&str]) -> Output {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cli").join(case);
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_oscell")).arg("--root").arg(&root).args(words).current_dir(&root).output().unwrap();
    assert_eq!(std::fs::read_dir(&root).unwrap().count(), 0, "oscell {} wrote into its root", words.join(" "));
    output
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

// HELP

#[test]
fn help_goes_to_stdout() {
    for words in [&["--help"][..], &["-h"], &["resolve", "--help"], &["resolve", "-h"], &["lib", "--help"], &["resolve", "inv", "--jobs", "2", "-h"]] {
        let output = oscell("help", words);
        assert_eq!(output.status.code(), Some(0), "oscell {}", words.join(" "));
        assert!(text(&output.stdout).starts_with(USAGE), "oscell {}", words.join(" "));
        assert!(output.stderr.is_empty(), "oscell {}: {}", words.join(" "), text(&output.stderr));
    }
}

// USAGE ERRORS

#[test]
fn usage_errors_name_the_word() {
    let cases: [(&[&str], &str); 16] = [
        (&[], "missing command"),
        (&["resolve"], "resolve needs a cell"),
        (&["resolve", "-inv"], "'-inv'"),
        (&["resolve", "inv", "--nokit-option"], "'--nokit-option'"),
        (&["resolve", "inv", "-x"], "'-x'"),
        (&["resolve", "inv", "--jobs"], "--jobs needs a value"),
        (&["resolve", "inv", "--backend"], "--backend needs a value"),
        (&["resolve", "inv", "--jobs", "--limit", "5"], "--jobs needs a value"),
        (&["resolve", "--jobs", "x", "inv"], "'x'"),
        (&["resolve", "inv", "--limit", "-5"], "'-5'"),
        (&["resolve", "inv", "--limit", "1e3"], "'1e3'"),
        (&["resolve", "inv", "--backend", "sat"], "'sat'"),
        (&["frobnicate", "inv"], "'frobnicate'"),
        (&["resolve", "inv", "inv2"], "'inv2'"),
        (&["lib", "typ_1p20V_25C"], "lib needs a corner"),
        (&["model", "inv", "--sites", "eleven"], "'eleven'"),
    ];
    for (words, reason) in cases {
        let output = oscell("usage", words);
        let stderr = text(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "oscell {}", words.join(" "));
        assert!(stderr.starts_with(USAGE), "oscell {}: {stderr}", words.join(" "));
        assert!(stderr.trim_end().lines().last().unwrap().contains(reason), "oscell {}: {stderr}", words.join(" "));
        assert!(output.stdout.is_empty(), "oscell {}", words.join(" "));
    }
}

// OPTION ORDER

#[test]
fn options_go_before_or_after_the_cell() {
    // proof only reads build/cells/CELL/proof.txt, so its failure shows which cell was taken
    let before = oscell("before", &["proof", "--kit", "ihp-sg13g2", "inv"]);
    let after = oscell("after", &["proof", "inv", "--kit", "ihp-sg13g2"]);
    for output in [&before, &after] {
        let stderr = text(&output.stderr);
        assert_eq!(output.status.code(), Some(2));
        assert!(!stderr.contains(USAGE), "{stderr}");
        assert!(stderr.contains("build/cells/inv/proof.txt"), "{stderr}");
    }
    assert_eq!(text(&before.stderr).replace("before", "after"), text(&after.stderr));
}
