// Reading z3's answers.

use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Answer {
    Sat,
    Unsat,
    Unknown(String),
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub answer: Answer,
    pub count: u64,
    pub values: BTreeMap<String, String>,
    pub tail: String,
}

/// The solver binary: z3 on PATH, or OSCELL_Z3 where set.
pub fn binary() -> String {
    std::env::var("OSCELL_Z3").unwrap_or_else(|_| "z3".into())
}

fn last_lines(text: &str, count: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    lines[lines.len().saturating_sub(count)..].join("\n")
}

/// Tokens of an s-expression: parentheses, strings and atoms.
fn tokens(text: &str) -> Vec<String> {
    let mut found = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&next) = chars.peek() {
        if next.is_whitespace() {
            chars.next();
        } else if next == '(' || next == ')' {
            found.push(next.to_string());
            chars.next();
        } else if next == '"' {
            let mut word = String::new();
            word.push(chars.next().unwrap());
            for item in chars.by_ref() {
                word.push(item);
                if item == '"' {
                    break;
                }
            }
            found.push(word);
        } else {
            let mut word = String::new();
            while let Some(&item) = chars.peek() {
                if item.is_whitespace() || item == '(' || item == ')' {
                    break;
                }
                word.push(item);
                chars.next();
            }
            found.push(word);
        }
    }
    found
}

/// Reads "sat", "(:rlimit N)", "(:reason-unknown ...)" and an optional get-value list.
pub fn parse(stdout: &str) -> Result<Outcome, String> {
    let tail = last_lines(stdout, 8);
    let mut lines = stdout.lines();
    let answer = match lines.next().map(str::trim) {
        Some("sat") => Answer::Sat,
        Some("unsat") => Answer::Unsat,
        Some("unknown") => Answer::Unknown(String::new()),
        other => return Err(format!("z3 gave no answer (first line {other:?}); last lines:\n{tail}")),
    };
    let rest: String = lines.collect::<Vec<_>>().join("\n");
    let items = tokens(&rest);
    let mut count = None;
    let mut reason = String::new();
    let mut values = BTreeMap::new();
    let mut index = 0;
    while index < items.len() {
        if items[index] == "(" && index + 1 < items.len() {
            match items[index + 1].as_str() {
                ":rlimit" => {
                    count = items.get(index + 2).and_then(|value| value.parse::<u64>().ok());
                    if count.is_none() {
                        return Err(format!("z3 gave an unreadable count; last lines:\n{tail}"));
                    }
                    index += 4;
                    continue;
                }
                ":reason-unknown" => {
                    reason = items.get(index + 2).cloned().unwrap_or_default().trim_matches('"').to_string();
                    index += 4;
                    continue;
                }
                "error" => {
                    let message = items.get(index + 2).cloned().unwrap_or_default();
                    if answer == Answer::Sat || !message.contains("model is not available") {
                        return Err(format!("z3 error {message}; last lines:\n{tail}"));
                    }
                    index += 4;
                    continue;
                }
                "(" => {
                    // get-value answer: ((name value) ...)
                    let mut position = index + 1;
                    while position < items.len() && items[position] == "(" {
                        let name = items.get(position + 1).cloned().unwrap_or_default();
                        let mut depth = 0;
                        let mut value = Vec::new();
                        let mut cursor = position + 2;
                        while cursor < items.len() {
                            let item = &items[cursor];
                            if item == "(" {
                                depth += 1;
                            } else if item == ")" {
                                if depth == 0 {
                                    break;
                                }
                                depth -= 1;
                            }
                            value.push(item.clone());
                            cursor += 1;
                        }
                        let text = match value.as_slice() {
                            [open, minus, number, close] if open == "(" && minus == "-" && close == ")" => format!("-{number}"),
                            _ => value.join(" "),
                        };
                        values.insert(name, text);
                        position = cursor + 1;
                    }
                    index = position + 1;
                    continue;
                }
                _ => {}
            }
        }
        index += 1;
    }
    let count = count.ok_or_else(|| format!("z3 reported no rlimit count; last lines:\n{tail}"))?;
    let answer = match answer {
        Answer::Unknown(_) => Answer::Unknown(reason),
        other => other,
    };
    if answer == Answer::Sat && values.is_empty() && rest.contains("get-value") {
        return Err(format!("z3 answered sat without values; last lines:\n{tail}"));
    }
    Ok(Outcome { answer, count, values, tail })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_answers() {
        let outcome = parse("sat\n(:rlimit 1234)\n(:reason-unknown \"\")\n((s0 3)\n (f0 false)\n (n4 (- 2)))\n").unwrap();
        assert_eq!(outcome.answer, Answer::Sat);
        assert_eq!(outcome.count, 1234);
        assert_eq!(outcome.values["s0"], "3");
        assert_eq!(outcome.values["f0"], "false");
        assert_eq!(outcome.values["n4"], "-2");

        let outcome = parse("unknown\n(:rlimit 99)\n(:reason-unknown \"canceled\")\n").unwrap();
        assert_eq!(outcome.answer, Answer::Unknown("canceled".into()));

        let outcome = parse("unsat\n(:rlimit 7)\n(:reason-unknown \"unknown\")\n(error \"line 9 column 10: model is not available\")\n").unwrap();
        assert_eq!(outcome.answer, Answer::Unsat);
    }

    #[test]
    fn garbled_output_fails() {
        assert!(parse("").is_err());
        assert!(parse("sat\n").is_err());
        assert!(parse("(error \"line 1: unknown constant x\")\nsat\n").is_err());
        assert!(parse("sat\n(:rlimit many)\n").is_err());
        assert!(parse("sat\n(:rlimit 5)\n(error \"line 3 column 1: unknown constant q\")\n").is_err());
    }
}
