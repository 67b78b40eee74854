use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;
use std::process::Command;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Le,
    Ge,
    Eq,
}

#[derive(Clone, Debug)]
pub struct Variable {
    pub name: String,
    pub lower: i64,
    pub upper: i64,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub terms: Vec<(usize, i64)>,
    pub sense: Sense,
    pub rhs: i64,
}

#[derive(Clone, Debug, Default)]
pub struct Model {
    pub variables: Vec<Variable>,
    pub rows: Vec<Row>,
    pub objective: Vec<(usize, i64)>,
    names: BTreeMap<String, usize>,
}

/// A linear expression: terms and a constant.
#[derive(Clone, Debug, Default)]
pub struct Linear {
    pub terms: Vec<(usize, i64)>,
    pub constant: i64,
}

impl Linear {
    pub fn var(index: usize) -> Linear {
        Linear { terms: vec![(index, 1)], constant: 0 }
    }

    pub fn constant(value: i64) -> Linear {
        Linear { terms: Vec::new(), constant: value }
    }

    pub fn add(&mut self, other: &Linear, factor: i64) {
        self.terms.extend(other.terms.iter().map(|&(index, coefficient)| (index, coefficient * factor)));
        self.constant += other.constant * factor;
    }

    pub fn plus(mut self, other: &Linear, factor: i64) -> Linear {
        self.add(other, factor);
        self
    }
}

impl Model {
    pub fn variable(&mut self, name: &str, lower: i64, upper: i64) -> usize {
        assert!(!self.names.contains_key(name), "variable {name} declared twice");
        let index = self.variables.len();
        self.variables.push(Variable { name: name.to_string(), lower, upper });
        self.names.insert(name.to_string(), index);
        index
    }

    pub fn binary(&mut self, name: &str) -> usize {
        self.variable(name, 0, 1)
    }

    pub fn index(&self, name: &str) -> Option<usize> {
        self.names.get(name).copied()
    }

    /// Adds `expression sense 0`; a row without variables that fails makes the model infeasible.
    pub fn constrain(&mut self, expression: Linear, sense: Sense) {
        let mut merged: BTreeMap<usize, i64> = BTreeMap::new();
        for (index, coefficient) in expression.terms {
            *merged.entry(index).or_default() += coefficient;
        }
        let terms: Vec<(usize, i64)> = merged.into_iter().filter(|&(_, coefficient)| coefficient != 0).collect();
        let rhs = -expression.constant;
        if terms.is_empty() {
            let holds = match sense {
                Sense::Le => 0 <= rhs,
                Sense::Ge => 0 >= rhs,
                Sense::Eq => rhs == 0,
            };
            if holds {
                return;
            }
        }
        self.rows.push(Row { terms, sense, rhs });
    }

    pub fn at_least(&mut self, expression: Linear, value: i64) {
        self.constrain(expression.plus(&Linear::constant(value), -1), Sense::Ge);
    }

    pub fn at_most(&mut self, expression: Linear, value: i64) {
        self.constrain(expression.plus(&Linear::constant(value), -1), Sense::Le);
    }

    pub fn equal(&mut self, expression: Linear, value: i64) {
        self.constrain(expression.plus(&Linear::constant(value), -1), Sense::Eq);
    }

    /// Free MPS with every column an integer.
    pub fn mps(&self, title: &str) -> String {
        let mut out = String::new();
        writeln!(out, "NAME {title}").unwrap();
        writeln!(out, "ROWS\n N cost").unwrap();
        for (index, row) in self.rows.iter().enumerate() {
            let sense = match row.sense {
                Sense::Le => "L",
                Sense::Ge => "G",
                Sense::Eq => "E",
            };
            writeln!(out, " {sense} r{index}").unwrap();
        }
        let mut columns: Vec<Vec<(String, i64)>> = vec![Vec::new(); self.variables.len()];
        for &(index, coefficient) in &self.objective {
            columns[index].push(("cost".into(), coefficient));
        }
        for (row_index, row) in self.rows.iter().enumerate() {
            for &(index, coefficient) in &row.terms {
                columns[index].push((format!("r{row_index}"), coefficient));
            }
        }
        writeln!(out, "COLUMNS").unwrap();
        writeln!(out, " MARKER 'MARKER' 'INTORG'").unwrap();
        for (variable, entries) in self.variables.iter().zip(&columns) {
            if entries.is_empty() {
                // a column with no entry still has to be declared
                writeln!(out, " {} cost 0", variable.name).unwrap();
            }
            for (row, coefficient) in entries {
                writeln!(out, " {} {row} {coefficient}", variable.name).unwrap();
            }
        }
        writeln!(out, " MARKER 'MARKER' 'INTEND'").unwrap();
        writeln!(out, "RHS").unwrap();
        for (index, row) in self.rows.iter().enumerate() {
            if row.rhs != 0 {
                writeln!(out, " rhs r{index} {}", row.rhs).unwrap();
            }
        }
        writeln!(out, "BOUNDS").unwrap();
        for variable in &self.variables {
            if variable.lower == 0 && variable.upper == 1 {
                writeln!(out, " BV bound {}", variable.name).unwrap();
            } else {
                writeln!(out, " LO bound {} {}", variable.name, variable.lower).unwrap();
                writeln!(out, " UP bound {} {}", variable.name, variable.upper).unwrap();
            }
        }
        writeln!(out, "ENDATA").unwrap();
        out
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Status {
    Optimal,
    /// A solution, but the limit came before the proof of optimality.
    Feasible,
    Infeasible,
    Unknown(String),
}

#[derive(Clone, Debug)]
pub struct Answer {
    pub status: Status,
    /// Deterministic time in thousandths of CP-SAT's unit.
    pub count: u64,
    pub values: Vec<i64>,
    pub objective: Option<i64>,
}

/// The `solve` binary of OR-Tools: OSCELL_SOLVE where set.
pub fn binary() -> String {
    std::env::var("OSCELL_SOLVE").unwrap_or_else(|_| "/opt/or-tools/bin/solve".into())
}

/// Reads the solver's summary: its status and the deterministic time spent.
pub fn read_summary(stdout: &str) -> Result<(Status, u64), String> {
    let mut status = None;
    let mut time = None;
    let mut in_summary = false;
    for line in stdout.lines() {
        let line = line.trim();
        if line.starts_with("CpSolverResponse summary") {
            in_summary = true;
            continue;
        }
        if !in_summary {
            continue;
        }
        if let Some(value) = line.strip_prefix("status:") {
            status = Some(match value.trim() {
                "OPTIMAL" => Status::Optimal,
                "FEASIBLE" => Status::Feasible,
                "INFEASIBLE" => Status::Infeasible,
                "UNKNOWN" => Status::Unknown("limit reached".into()),
                other => return Err(format!("CP-SAT status {other}")),
            });
        } else if let Some(value) = line.strip_prefix("deterministic_time:") {
            let seconds: f64 = value.trim().parse().map_err(|_| format!("unreadable deterministic time '{}'", value.trim()))?;
            time = Some((seconds * 1000.0).round() as u64);
        }
    }
    match (status, time) {
        (Some(status), Some(time)) => Ok((status, time)),
        _ => Err("the solver printed no CP-SAT summary with a status and a deterministic time".into()),
    }
}

/// Reads a Miplib .sol file: every variable of the model once, at an integer value.
pub fn read_solution(model: &Model, text: &str) -> Result<(Vec<i64>, Option<i64>), String> {
    let mut values: Vec<Option<i64>> = vec![None; model.variables.len()];
    let mut objective = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let [name, value] = words[..] else {
            return Err(format!("line {}: unreadable '{line}'", number + 1));
        };
        let value: f64 = value.parse().map_err(|_| format!("line {}: unreadable value '{value}'", number + 1))?;
        let rounded = value.round();
        if (value - rounded).abs() > 1e-6 {
            return Err(format!("line {}: {name} = {value} is not an integer", number + 1));
        }
        if name == "=obj=" {
            objective = Some(rounded as i64);
            continue;
        }
        let index = model.index(name).ok_or_else(|| format!("line {}: unknown variable {name}", number + 1))?;
        if values[index].replace(rounded as i64).is_some() {
            return Err(format!("line {}: {name} given twice", number + 1));
        }
    }
    let missing: Vec<&str> = values
        .iter()
        .zip(&model.variables)
        .filter(|(value, _)| value.is_none())
        .map(|(_, variable)| variable.name.as_str())
        .take(3)
        .collect();
    if !missing.is_empty() {
        return Err(format!("no value for {} (the answer is cut short)", missing.join(", ")));
    }
    let values: Vec<i64> = values.into_iter().map(Option::unwrap).collect();
    for (value, variable) in values.iter().zip(&model.variables) {
        if *value < variable.lower || *value > variable.upper {
            return Err(format!("{} = {value} is outside its bounds", variable.name));
        }
    }
    Ok((values, objective))
}

/// Every row holds for these values.
pub fn check(model: &Model, values: &[i64]) -> Result<(), String> {
    for (index, row) in model.rows.iter().enumerate() {
        let total: i64 = row.terms.iter().map(|&(variable, coefficient)| coefficient * values[variable]).sum();
        let holds = match row.sense {
            Sense::Le => total <= row.rhs,
            Sense::Ge => total >= row.rhs,
            Sense::Eq => total == row.rhs,
        };
        if !holds {
            return Err(format!("the answer breaks row r{index}"));
        }
    }
    Ok(())
}

/// Runs CP-SAT on one worker within a deterministic-time limit given in thousandths.
pub fn solve(model: &Model, path: &Path, limit: u64) -> Result<Answer, String> {
    solve_hinted(model, path, limit, None)
}

/// Writes a complete answer as a Miplib .sol file; Err where it misses a variable or breaks a
/// row, so that a hint is never passed on short.
pub fn write_hint(model: &Model, values: &[i64], path: &Path) -> Result<(), String> {
    if values.len() != model.variables.len() {
        return Err(format!("the hint has {} values for {} variables", values.len(), model.variables.len()));
    }
    check(model, values)?;
    let objective: i64 = model.objective.iter().map(|&(variable, coefficient)| coefficient * values[variable]).sum();
    let mut text = format!("=obj= {objective}\n");
    for (variable, value) in model.variables.iter().zip(values) {
        let _ = writeln!(text, "{} {value}", variable.name);
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

/// CP-SAT as `solve`, started from a complete answer where one is given.
pub fn solve_hinted(model: &Model, path: &Path, limit: u64, hint: Option<&[i64]>) -> Result<Answer, String> {
    let stem = path.with_extension("");
    let title = stem.file_name().and_then(|name| name.to_str()).unwrap_or("model").to_string();
    std::fs::write(path, model.mps(&title)).map_err(|error| format!("{}: {error}", path.display()))?;
    let solution = stem.with_extension("sol");
    let _ = std::fs::remove_file(&solution);
    let mut hinted = Vec::new();
    if let Some(values) = hint {
        let file = stem.with_extension("hint.sol");
        write_hint(model, values, &file)?;
        hinted = vec!["--sol_hint".to_string(), file.display().to_string()];
    }
    let solver = binary();
    let params = format!("num_workers:1,random_seed:1,max_deterministic_time:{}", limit as f64 / 1000.0);
    let output = Command::new(&solver)
        .arg("--input")
        .arg(path)
        .args(["--solver", "sat", "--num_threads", "1", "--params", &params])
        .args(&hinted)
        .arg("--sol_file")
        .arg(&solution)
        .output()
        .map_err(|error| format!("cannot run the ILP solver '{solver}': {error}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let log = stem.with_extension("out");
    std::fs::write(&log, format!("{stdout}{}", String::from_utf8_lossy(&output.stderr))).map_err(|error| format!("{}: {error}", log.display()))?;
    if !output.status.success() {
        return Err(format!("the ILP solver '{solver}' failed on {} ({}); see {}", path.display(), output.status, log.display()));
    }
    let (status, count) = read_summary(&stdout).map_err(|error| format!("{error}; see {}", log.display()))?;
    let (values, objective) = match status {
        Status::Optimal | Status::Feasible => {
            let text = std::fs::read_to_string(&solution).map_err(|error| format!("{}: {error}", solution.display()))?;
            let (values, objective) = read_solution(model, &text).map_err(|error| format!("{}: {error}", solution.display()))?;
            check(model, &values).map_err(|error| format!("{}: {error}", solution.display()))?;
            (values, objective)
        }
        _ => (Vec::new(), None),
    };
    Ok(Answer { status, count, values, objective })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair() -> Model {
        let mut model = Model::default();
        let x = model.binary("x");
        let y = model.binary("y");
        model.at_least(Linear::var(x).plus(&Linear::var(y), 1), 1);
        model.objective = vec![(x, 1), (y, 2)];
        model
    }

    #[test]
    fn writes_mps() {
        let text = pair().mps("pair");
        assert!(text.contains(" G r0\n"), "{text}");
        assert!(text.contains(" x cost 1\n x r0 1\n"), "{text}");
        assert!(text.contains(" rhs r0 1\n"), "{text}");
        assert!(text.contains(" BV bound y\n"), "{text}");
    }

    #[test]
    fn empty_rows() {
        let mut model = Model::default();
        model.at_most(Linear::constant(0), 1);
        assert!(model.rows.is_empty());
        model.at_least(Linear::constant(0), 1);
        assert_eq!(model.rows.len(), 1);
    }

    #[test]
    fn reads_answers() {
        let model = pair();
        let (values, objective) = read_solution(&model, "=obj= 1\nx 1\ny 0\n").unwrap();
        assert_eq!(values, [1, 0]);
        assert_eq!(objective, Some(1));
        assert!(check(&model, &values).is_ok());
        assert!(check(&model, &[0, 0]).is_err());

        let summary = "x\nCpSolverResponse summary:\nstatus: FEASIBLE\nobjective: 1\ndeterministic_time: 0.25\n";
        assert_eq!(read_summary(summary).unwrap(), (Status::Feasible, 250));
    }

    #[test]
    fn a_hint_is_written_whole_or_not_at_all() {
        let model = pair();
        let path = std::env::temp_dir().join(format!("oscell-hint-{}.sol", std::process::id()));
        write_hint(&model, &[1, 0], &path).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "=obj= 1\nx 1\ny 0\n");
        std::fs::remove_file(&path).unwrap();
        // one value short, or a row broken
        assert!(write_hint(&model, &[1], &path).unwrap_err().contains("1 values for 2 variables"));
        assert!(write_hint(&model, &[0, 0], &path).unwrap_err().contains("row r0"));
        assert!(!path.exists());
    }

    #[test]
    fn garbled_answers_fail() {
        let model = pair();
        assert!(read_solution(&model, "=obj= 1\nx 1\n").unwrap_err().contains("cut short"));
        assert!(read_solution(&model, "x 1\ny 0\nz 1\n").unwrap_err().contains("unknown variable z"));
        assert!(read_solution(&model, "x 1\ny 0.5\n").is_err());
        assert!(read_solution(&model, "x 1\ny 2\n").is_err());
        assert!(read_solution(&model, "x 1\nx 1\ny 0\n").is_err());
        assert!(read_solution(&model, "x\ny 0\n").is_err());
        assert!(read_summary("").is_err());
        assert!(read_summary("CpSolverResponse summary:\nstatus: OPTIMAL\n").is_err());
        assert!(read_summary("CpSolverResponse summary:\nstatus: MODEL_INVALID\ndeterministic_time: 0\n").is_err());
    }
}
