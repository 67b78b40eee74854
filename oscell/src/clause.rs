// Routing constraints over net choices, written for z3 as SMT-LIB2 or for CP-SAT as rows.


use crate::ilp::{self, Linear};
use crate::smt::{at_most_one, or, sum};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Atom {
    /// Element e carries net n.
    Carries(usize, usize),
    /// Element e carries some net.
    Used(usize),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Literal {
    True,
    False,
    Is(Atom, bool),
}

impl Literal {
    pub fn not(self) -> Literal {
        match self {
            Literal::True => Literal::False,
            Literal::False => Literal::True,
            Literal::Is(atom, positive) => Literal::Is(atom, !positive),
        }
    }
}

#[derive(Clone, Debug)]
pub enum Constraint {
    /// At least one literal holds.
    Clause(Vec<Literal>),
    AtMostOne(Vec<Literal>),
    /// If the literal holds, the weighted sum of the others reaches two.
    Loose { wire: Literal, near: Vec<(Literal, i64)> },
}

fn smt(literal: Literal) -> String {
    match literal {
        Literal::True => "true".into(),
        Literal::False => "false".into(),
        Literal::Is(atom, positive) => {
            let name = match atom {
                Atom::Carries(element, net) => format!("u{element}_{net}"),
                Atom::Used(element) => format!("used{element}"),
            };
            if positive {
                name
            } else {
                format!("(not {name})")
            }
        }
    }
}

pub fn smt_text(constraint: &Constraint) -> String {
    let list = |literals: &[Literal]| -> Vec<String> { literals.iter().map(|&literal| smt(literal)).collect() };
    match constraint {
        Constraint::Clause(literals) => format!("(assert {})", or(&list(literals))),
        Constraint::AtMostOne(literals) => format!("(assert {})", at_most_one(&list(literals))),
        Constraint::Loose { wire, near } => {
            let terms: Vec<String> = near.iter().map(|&(literal, weight)| format!("(ite {} {weight} 0)", smt(literal))).collect();
            format!("(assert (=> {} (>= {} 2)))", smt(*wire), sum(&terms))
        }
    }
}

/// Integer form of the atoms: a binary for every net an element may carry.
pub struct Encoding<'a> {
    /// Variable of element e and net n, or None where e cannot carry n.
    pub carries: &'a dyn Fn(usize, usize) -> Option<usize>,
    /// Variables of element e, one per net; a rail is a constant 1.
    pub used: &'a dyn Fn(usize) -> Result<Vec<usize>, ()>,
}

fn linear(encoding: &Encoding, literal: Literal) -> Linear {
    let (value, positive) = match literal {
        Literal::True => return Linear::constant(1),
        Literal::False => return Linear::constant(0),
        Literal::Is(atom, positive) => {
            let mut value = Linear::default();
            match atom {
                Atom::Carries(element, net) => match (encoding.carries)(element, net) {
                    Some(index) => value = Linear::var(index),
                    None => value.constant = 0,
                },
                Atom::Used(element) => match (encoding.used)(element) {
                    Ok(list) => value.terms = list.into_iter().map(|index| (index, 1)).collect(),
                    Err(()) => value.constant = 1,
                },
            }
            (value, positive)
        }
    };
    if positive {
        value
    } else {
        Linear::constant(1).plus(&value, -1)
    }
}

/// Rows of one constraint.
pub fn rows(model: &mut ilp::Model, encoding: &Encoding, constraint: &Constraint) {
    let total = |literals: &[Literal]| -> Linear {
        let mut value = Linear::default();
        for &literal in literals {
            value.add(&linear(encoding, literal), 1);
        }
        value
    };
    match constraint {
        Constraint::Clause(literals) => model.at_least(total(literals), 1),
        Constraint::AtMostOne(literals) => model.at_most(total(literals), 1),
        Constraint::Loose { wire, near } => {
            let mut value = Linear::default();
            for &(literal, weight) in near {
                value.add(&linear(encoding, literal), weight);
            }
            value.add(&linear(encoding, *wire), -2);
            model.at_least(value, 0);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_both_forms() {
        let clause = Constraint::Clause(vec![Literal::Is(Atom::Carries(3, 1), false), Literal::Is(Atom::Used(4), true)]);
        assert_eq!(smt_text(&clause), "(assert (or (not u3_1) used4))");
        let loose = Constraint::Loose { wire: Literal::Is(Atom::Carries(1, 0), true), near: vec![(Literal::Is(Atom::Carries(2, 0), true), 2)] };
        assert_eq!(smt_text(&loose), "(assert (=> u1_0 (>= (+ 0 (ite u2_0 2 0)) 2)))");

        // u3_1 is variable 0, element 4 carries nets through variables 1 and 2
        let carries = |element: usize, net: usize| match (element, net) {
            (3, 1) => Some(0),
            (4, 0) => Some(1),
            (4, 1) => Some(2),
            _ => None,
        };
        let used = |element: usize| if element == 4 { Ok(vec![1, 2]) } else { Err(()) };
        let encoding = Encoding { carries: &carries, used: &used };
        let mut model = ilp::Model::default();
        for name in ["u3_1", "u4_0", "u4_1"] {
            model.binary(name);
        }
        rows(&mut model, &encoding, &clause);
        // 1 - u3_1 + u4_0 + u4_1 >= 1
        assert_eq!(model.rows[0].terms, [(0, -1), (1, 1), (2, 1)]);
        assert_eq!(model.rows[0].rhs, 0);
        assert!(ilp::check(&model, &[1, 0, 0]).is_err());
        assert!(ilp::check(&model, &[1, 0, 1]).is_ok());
    }
}
