// An incremental z3 process, with every command kept in a transcript that z3 can run again.

use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

use crate::z3::{self, Answer};

pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    transcript: String,
    path: PathBuf,
    /// Count used by all checks so far.
    pub count: u64,
}

fn read_sexpr(output: &mut BufReader<ChildStdout>) -> Result<String, String> {
    let mut text = String::new();
    let mut depth: i64 = 0;
    let mut started = false;
    let mut in_string = false;
    loop {
        let mut line = String::new();
        let read = output.read_line(&mut line).map_err(|error| format!("reading z3: {error}"))?;
        if read == 0 {
            return Err(format!("z3 ended unexpectedly after:\n{text}"));
        }
        for character in line.chars() {
            match character {
                '"' => in_string = !in_string,
                '(' if !in_string => {
                    depth += 1;
                    started = true;
                }
                ')' if !in_string => depth -= 1,
                _ => {}
            }
        }
        text.push_str(&line);
        if !line.trim().is_empty() && !started {
            return Ok(text);
        }
        if started && depth <= 0 {
            return Ok(text);
        }
    }
}

impl Session {
    pub fn start(path: &Path) -> Result<Session, String> {
        let solver = z3::binary();
        let mut child = Command::new(&solver)
            .args(["-in", "-smt2"])
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .map_err(|error| format!("cannot run the solver '{solver}': {error}"))?;
        let input = child.stdin.take().unwrap();
        let output = BufReader::new(child.stdout.take().unwrap());
        Ok(Session { child, input, output, transcript: String::new(), path: path.to_path_buf(), count: 0 })
    }

    pub fn send(&mut self, text: &str) -> Result<(), String> {
        self.transcript.push_str(text);
        if !text.ends_with('\n') {
            self.transcript.push('\n');
        }
        self.input.write_all(text.as_bytes()).map_err(|error| format!("writing to z3: {error}"))?;
        self.input.write_all(b"\n").map_err(|error| format!("writing to z3: {error}"))
    }

    /// Asks for an answer within a count limit; returns the answer and the count this check used.
    pub fn check(&mut self, limit: u64) -> Result<(Answer, u64), String> {
        self.send(&format!("(set-option :rlimit {limit})\n(check-sat)\n(get-info :rlimit)\n(get-info :reason-unknown)"))?;
        self.read_check()
    }

    fn read_check(&mut self) -> Result<(Answer, u64), String> {
        self.input.flush().map_err(|error| error.to_string())?;
        let answer = read_sexpr(&mut self.output)?;
        let count = read_sexpr(&mut self.output)?;
        let reason = read_sexpr(&mut self.output)?;
        let parsed = z3::parse(&format!("{answer}{count}{reason}")).map_err(|error| format!("{error}\n(transcript {})", self.path.display()))?;
        let used = parsed.count.saturating_sub(self.count);
        self.count = parsed.count;
        self.save()?;
        Ok((parsed.answer, used))
    }

    /// A check at base level under one assumption. Unlike a check inside a push scope, it
    /// spends its own limit: z3 4.13.3 keeps the smaller limit of an earlier check in a scope.
    pub fn check_assuming(&mut self, limit: u64, literal: &str) -> Result<(Answer, u64), String> {
        self.send(&format!("(set-option :rlimit {limit})\n(check-sat-assuming ({literal}))\n(get-info :rlimit)\n(get-info :reason-unknown)"))?;
        self.read_check()
    }

    pub fn values(&mut self, names: &[String]) -> Result<BTreeMap<String, String>, String> {
        let mut found = BTreeMap::new();
        for chunk in names.chunks(400) {
            self.send(&format!("(get-value ({}))", chunk.join(" ")))?;
            self.input.flush().map_err(|error| error.to_string())?;
            let reply = read_sexpr(&mut self.output)?;
            let parsed = z3::parse(&format!("sat\n(:rlimit 0)\n{reply}"))?;
            if parsed.values.len() != chunk.len() {
                return Err(format!("z3 gave {} of {} values: {}", parsed.values.len(), chunk.len(), reply.trim()));
            }
            found.extend(parsed.values);
        }
        Ok(found)
    }

    fn save(&self) -> Result<(), String> {
        std::fs::write(&self.path, &self.transcript).map_err(|error| format!("{}: {error}", self.path.display()))
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.save();
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}
