// Boolean functions of cell.toml: parse, evaluate, and print for Liberty and Verilog.

use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

// PARSER
// precedence, loosest first: | then ^ then &, then ! and parentheses, as in Verilog

struct Parser<'a> {
    text: &'a str,
    chars: Vec<char>,
    position: usize,
}

impl<'a> Parser<'a> {
    fn skip(&mut self) {
        while self.position < self.chars.len() && self.chars[self.position].is_whitespace() {
            self.position += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.position).copied()
    }

    fn error(&self, what: &str) -> String {
        format!("function '{}': {what} at column {}", self.text, self.position + 1)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some('|') | Some('+')) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some('^') {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while matches!(self.peek(), Some('&') | Some('*')) {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some('!') | Some('~') => {
                self.position += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some('(') => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.error("missing ')'"));
                }
                self.position += 1;
                Ok(inner)
            }
            Some('0') | Some('1') => {
                let value = self.chars[self.position] == '1';
                self.position += 1;
                Ok(Expr::Const(value))
            }
            Some(first) if first.is_ascii_alphabetic() || first == '_' => {
                let start = self.position;
                while self.position < self.chars.len() && (self.chars[self.position].is_ascii_alphanumeric() || self.chars[self.position] == '_') {
                    self.position += 1;
                }
                Ok(Expr::Pin(self.chars[start..self.position].iter().collect()))
            }
            Some(other) => Err(self.error(&format!("unexpected '{other}'"))),
            None => Err(self.error("unexpected end")),
        }
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let mut parser = Parser { text, chars: text.chars().collect(), position: 0 };
        let expr = parser.or()?;
        if parser.peek().is_some() {
            return Err(parser.error("unexpected text"));
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Pin(name) => *values.get(name).ok_or_else(|| format!("pin {name} has no value"))?,
            Expr::Const(value) => *value,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    /// Pins in order of first appearance.
    pub fn pins(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect(&mut found);
        found
    }

    fn collect(&self, found: &mut Vec<String>) {
        match self {
            Expr::Pin(name) if !found.contains(name) => found.push(name.clone()),
            Expr::Pin(_) | Expr::Const(_) => {}
            Expr::Not(inner) => inner.collect(found),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(found);
                right.collect(found);
            }
        }
    }

    fn print(&self, not: &str, and: &str, or: &str, xor: &str, top: bool) -> String {
        let binary = |left: &Expr, right: &Expr, op: &str| {
            let text = format!("{}{op}{}", left.print(not, and, or, xor, false), right.print(not, and, or, xor, false));
            if top { text } else { format!("({text})") }
        };
        match self {
            Expr::Pin(name) => name.clone(),
            Expr::Const(value) => (*value as u8).to_string(),
            Expr::Not(inner) => format!("{not}{}", inner.print(not, and, or, xor, false)),
            Expr::And(left, right) => binary(left, right, and),
            Expr::Or(left, right) => binary(left, right, or),
            Expr::Xor(left, right) => binary(left, right, xor),
        }
    }

    /// Liberty `function` syntax, fully parenthesised: (A&B), (A^B), !A.
    pub fn liberty(&self) -> String {
        match self {
            Expr::Pin(_) | Expr::Const(_) | Expr::Not(_) => self.print("!", "&", "|", "^", true),
            _ => format!("({})", self.print("!", "&", "|", "^", true)),
        }
    }

    /// Verilog expression for a continuous assignment: A & B, A ^ B, ~A.
    pub fn verilog(&self) -> String {
        self.print("~", " & ", " | ", " ^ ", true)
    }
}

/// A Liberty `when` of a full side state, such as "A&!C"; "1" for no side inputs.
pub fn when(state: &[(String, bool)]) -> String {
    if state.is_empty() {
        return "1".into();
    }
    state.iter().map(|(pin, value)| if *value { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

/// The matching `sdf_cond`, such as "(A == 1'b1 && C == 1'b0)".
pub fn sdf_cond(state: &[(String, bool)]) -> String {
    let terms: Vec<String> = state.iter().map(|(pin, value)| format!("{pin} == 1'b{}", *value as u8)).collect();
    format!("({})", terms.join(" && "))
}

/// A Verilog `if` condition of a side state, such as "(A == 1'b1) && (C == 1'b0)".
pub fn verilog_cond(state: &[(String, bool)]) -> String {
    state.iter().map(|(pin, value)| format!("({pin} == 1'b{})", *value as u8)).collect::<Vec<_>>().join(" && ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn parses_and_evaluates() {
        let xor = Expr::parse("A ^ B").unwrap();
        assert!(xor.eval(&values(&[("A", true), ("B", false)])).unwrap());
        assert!(!xor.eval(&values(&[("A", true), ("B", true)])).unwrap());
        let carry = Expr::parse("A & B | CI & (A | B)").unwrap();
        assert_eq!(carry.pins(), vec!["A", "B", "CI"]);
        assert!(carry.eval(&values(&[("A", false), ("B", true), ("CI", true)])).unwrap());
        assert!(!carry.eval(&values(&[("A", false), ("B", false), ("CI", true)])).unwrap());
        assert_eq!(Expr::parse("!A").unwrap().liberty(), "!A");
        assert_eq!(Expr::parse("A & B").unwrap().liberty(), "(A&B)");
        assert_eq!(carry.liberty(), "((A&B)|(CI&(A|B)))");
        assert_eq!(carry.verilog(), "(A & B) | (CI & (A | B))");
    }

    #[test]
    fn refuses_garbled_text() {
        for text in ["A &", "(A | B", "A $ B", "A B", ""] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        assert!(Expr::parse("A & C").unwrap().eval(&values(&[("A", true)])).is_err());
    }

    #[test]
    fn writes_conditions() {
        let state = vec![("A".to_string(), true), ("C".to_string(), false)];
        assert_eq!(when(&state), "A&!C");
        assert_eq!(sdf_cond(&state), "(A == 1'b1 && C == 1'b0)");
        assert_eq!(verilog_cond(&state), "(A == 1'b1) && (C == 1'b0)");
    }
}
