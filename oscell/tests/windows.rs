use std::path::{Path, PathBuf};
use std::process::Command;

use oscell::char::{self, Edge, OutputEdge, Plan, Transient, LOADS_PF, SEARCH_WINDOWS};
use oscell::raw;

// The grid's windows and steps are sized by load from the search. These tests hold the built
// characterisation of osc_pg_1 to the same edges run with the search's windows, which every
// transient had at 61be409.
const CORNER: &str = "slow_1p08V_125C";
const VDD: f64 = 1.08;

// where the tables moved most against 61be409's: energy at (0,2), delay at (0,3) and (1,4), and a slow ramp
const POINTS: [(usize, usize); 4] = [(0, 2), (0, 3), (1, 4), (3, 3)];

// TOLERANCES
const SHARE: f64 = 0.005; // of a delay, slew or energy
const DELAY_NS: f64 = 0.0002; // least, for delays and slews
// Energy is the supply's draw less the load's C VDD^2, so a small figure at a large load carries
// the error of the large one. 0.1% of C VDD^2 is a tenth of what the 1% settling test allows.
const ENERGY_OF_LOAD: f64 = 0.001;

fn project() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn read_plan(path: &Path) -> Plan {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}; run make first", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The largest share of its tolerance that any table figure of an edge takes, or why the two
/// measurements disagree. Input charge is left out: it is read at the middle point only, a search
/// point, whose windows do not change.
fn agreement(fixed: &Edge, sized: &Edge, load: usize, vdd: f64) -> Result<f64, String> {
    if (fixed.input, fixed.rising, &fixed.base) != (sized.input, sized.rising, &sized.base) {
        return Err(format!("different edges: {fixed:?} and {sized:?}"));
    }
    let outputs = |edge: &Edge| edge.outputs.iter().map(|output| (output.output, output.rising)).collect::<Vec<_>>();
    if outputs(fixed) != outputs(sized) {
        return Err(format!("output edges {:?} against {:?}", outputs(fixed), outputs(sized)));
    }
    let mut figures = Vec::new();
    for (a, b) in fixed.outputs.iter().zip(&sized.outputs) {
        let tolerance = |value: f64| (SHARE * value.abs()).max(DELAY_NS);
        figures.push((format!("output {} delay", a.output), a.delay_ns, b.delay_ns, tolerance(a.delay_ns)));
        figures.push((format!("output {} slew", a.output), a.slew_ns, b.slew_ns, tolerance(a.slew_ns)));
    }
    let energy_floor = ENERGY_OF_LOAD * LOADS_PF[load] * vdd * vdd;
    figures.push(("energy".into(), fixed.energy_pj, sized.energy_pj, (SHARE * fixed.energy_pj.abs()).max(energy_floor)));
    let mut worst: f64 = 0.0;
    for (what, a, b, tolerance) in figures {
        if !((a - b).abs() <= tolerance) {
            return Err(format!("{what}: {a} against {b}, tolerance {tolerance}"));
        }
        worst = worst.max((a - b).abs() / tolerance);
    }
    Ok(worst)
}

fn deck_head(built: &Path) -> String {
    let path = built.join("deck.sp");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}; run make first", path.display()));
    let head: Vec<&str> = text.lines().take_while(|line| *line != ".control").collect();
    assert!(head.len() < text.lines().count(), "{}: no .control", path.display());
    head.join("\n") + "\n"
}

#[test]
fn sized_windows_keep_every_figure_of_osc_pg_1() {
    let built = project().join("build/char").join(CORNER).join("osc_pg_1");
    let search = read_plan(&built.join("search.json"));
    let grid = read_plan(&built.join("grid.json"));
    assert_eq!(search.windows, SEARCH_WINDOWS);
    assert!(grid.windows.settle_ohms < SEARCH_WINDOWS.settle_ohms && grid.windows.step_ohms > 0.0, "{:?}", grid.windows);
    let leakage = char::leakage(&search, &built).unwrap();

    // THE SAME EDGES WITH THE SEARCH'S WINDOWS
    let mut pairs: Vec<(Transient, Transient)> = Vec::new();
    for (slew, load) in POINTS {
        let sized: Vec<&Transient> = grid.transients.iter().filter(|transient| (transient.slew, transient.load) == (slew, load)).collect();
        let mut toggles = Vec::new();
        for transient in &sized {
            if !toggles.contains(&transient.toggle()) {
                toggles.push(transient.toggle());
            }
        }
        for mut fixed in char::edge_transients(slew, load, &toggles, &grid.limits, &SEARCH_WINDOWS).unwrap() {
            let twin = sized.iter().find(|transient| (transient.input, &transient.from, &transient.to) == (fixed.input, &fixed.from, &fixed.to)).expect("an edge of the grid");
            assert!(twin.stop_ns < fixed.stop_ns && twin.max_step_ns >= fixed.max_step_ns, "point ({slew},{load}): the grid ran {} ns at {} ns, the search's window {} ns", twin.stop_ns, twin.max_step_ns, fixed.stop_ns);
            fixed.raw = format!("fixed_{}", fixed.raw);
            pairs.push((fixed, (*twin).clone()));
        }
    }
    assert_eq!(pairs.len(), 32);

    let folder = std::env::temp_dir().join(format!("oscell-windows-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(built.join(".spiceinit"), folder.join(".spiceinit")).unwrap();
    let mut deck = deck_head(&built);
    deck += ".control\nset num_threads=1\nset filetype=binary\n";
    for (fixed, _) in &pairs {
        deck += &char::transient_commands(&grid, fixed);
    }
    deck += "quit\n.endc\n.end\n";
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).env("SPICE_USERINIT_DIR", &folder).env("OMP_NUM_THREADS", "1").output().expect("ngspice");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    // POINT BY POINT
    let mut misses = Vec::new();
    let mut worst: f64 = 0.0;
    for (fixed, sized) in &pairs {
        let measure = |folder: &Path, transient: &Transient| {
            let waves = raw::read(&folder.join(&transient.raw), grid.limits.points).unwrap();
            char::measure(&grid, transient, &waves, &leakage).unwrap()
        };
        let (a, b) = (measure(&folder, fixed), measure(&built, sized));
        match agreement(&a, &b, fixed.load, VDD) {
            Ok(share) => worst = worst.max(share),
            Err(reason) => misses.push(format!("point ({},{}) {} from {:?}: {reason}", fixed.slew, fixed.load, grid.logic.inputs[fixed.input], fixed.from)),
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
    eprintln!("{} edges at {CORNER}, the largest difference {:.0}% of its tolerance", pairs.len(), 100.0 * worst);
    let _ = std::fs::remove_dir_all(&folder);
}

// THE COMPARISON ITSELF

fn edge(rise_ns: f64, energy_pj: f64) -> Edge {
    Edge {
        input: 0,
        rising: true,
        base: vec![false, true],
        outputs: vec![OutputEdge { output: 0, rising: true, delay_ns: rise_ns, slew_ns: 1.2 }],
        energy_pj,
        capacitance_pf: 0.002,
        settled_ns: 5.0,
    }
}

#[test]
fn a_factor_of_two_a_swapped_edge_or_a_step_past_tolerance_disagrees() {
    let fixed = edge(0.6, 0.0045);
    assert_eq!(agreement(&fixed, &fixed.clone(), 4, VDD), Ok(0.0));

    // delays: 0.5% of 0.6 ns is 3 ps
    for (delay, agrees) in [(0.6029, true), (0.5971, true), (0.6031, false), (0.5969, false), (1.2, false)] {
        assert_eq!(agreement(&fixed, &edge(delay, 0.0045), 4, VDD).is_ok(), agrees, "{delay}");
    }
    // 0.2 ps under a 20 ps delay
    for (delay, agrees) in [(0.02019, true), (0.02021, false)] {
        assert_eq!(agreement(&edge(0.02, 0.01), &edge(delay, 0.01), 0, VDD).is_ok(), agrees, "{delay}");
    }

    // energy at 300 fF: 0.1% of C VDD^2 is 0.35 fJ
    let floor = 0.001 * 0.3 * VDD * VDD;
    for (energy, agrees) in [(0.0045 + 0.99 * floor, true), (0.0045 - 0.99 * floor, true), (0.0045 + 1.01 * floor, false), (0.009, false)] {
        assert_eq!(agreement(&fixed, &edge(0.6, energy), 4, VDD).is_ok(), agrees, "{energy}");
    }

    // the falling edge's figures in the rising edge's place
    let mut fall = edge(0.48, 0.0056);
    fall.outputs[0].rising = false;
    assert!(agreement(&fixed, &fall, 4, VDD).unwrap_err().contains("output edges"));
    assert!(agreement(&fixed, &edge(0.48, 0.0056), 4, VDD).unwrap_err().contains("delay"));
    let mut other = fixed.clone();
    other.rising = false;
    assert!(agreement(&fixed, &other, 4, VDD).unwrap_err().contains("different edges"));

    // a missing output edge, or one that is not a number
    let mut missing = fixed.clone();
    missing.outputs.clear();
    assert!(agreement(&fixed, &missing, 4, VDD).is_err());
    assert!(agreement(&fixed, &edge(f64::NAN, 0.0045), 4, VDD).unwrap_err().contains("delay"));
}
