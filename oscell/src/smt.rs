// SMT-LIB2 text helpers.

pub fn or(terms: &[String]) -> String {
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.join(" ")),
    }
}

pub fn and(terms: &[String]) -> String {
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.join(" ")),
    }
}

pub fn at_most_one(terms: &[String]) -> String {
    let mut pairs = Vec::new();
    for (index, first) in terms.iter().enumerate() {
        for second in &terms[index + 1..] {
            pairs.push(format!("(not (and {first} {second}))"));
        }
    }
    and(&pairs)
}

pub fn sum(terms: &[String]) -> String {
    if terms.is_empty() {
        "0".to_string()
    } else {
        format!("(+ 0 {})", terms.join(" "))
    }
}
