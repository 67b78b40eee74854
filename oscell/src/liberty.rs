// Liberty files: the general syntax as a tree, and the figures that the views need.

use std::collections::BTreeMap;
use std::path::Path;

// TREE

#[derive(Clone, Debug, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub complex: bool, // name (a, b, ...) ; rather than name : value ;
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub end: usize, // line of the closing brace
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn name(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

// TOKENS

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
}

fn is_word_char(character: char) -> bool {
    character.is_ascii_alphanumeric() || "_.-+!&|^*'[]<>=~/".contains(character)
}

fn tokenise(text: &str, file: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut position = 0;
    while position < chars.len() {
        let character = chars[position];
        let next = chars.get(position + 1).copied();
        match character {
            '\n' => {
                line += 1;
                position += 1;
            }
            _ if character.is_whitespace() => position += 1,
            '/' if next == Some('*') => {
                let start = line;
                position += 2;
                loop {
                    match chars.get(position) {
                        None => return Err(format!("{file}:{start}: comment is not closed")),
                        Some('*') if chars.get(position + 1) == Some(&'/') => {
                            position += 2;
                            break;
                        }
                        Some('\n') => line += 1,
                        Some(_) => {}
                    }
                    position += 1;
                }
            }
            '/' if next == Some('/') => {
                while position < chars.len() && chars[position] != '\n' {
                    position += 1;
                }
            }
            '\\' => {
                // a line continuation: only blanks may stand between it and the line end
                let mut end = position + 1;
                while end < chars.len() && (chars[end] == ' ' || chars[end] == '\t' || chars[end] == '\r') {
                    end += 1;
                }
                if end < chars.len() && chars[end] != '\n' {
                    return Err(format!("{file}:{line}: backslash is not at the end of the line"));
                }
                position = end;
            }
            '"' => {
                let start = line;
                let mut content = String::new();
                position += 1;
                loop {
                    match chars.get(position) {
                        None => return Err(format!("{file}:{start}: string is not closed")),
                        Some('"') => {
                            position += 1;
                            break;
                        }
                        Some('\\') => {
                            let mut end = position + 1;
                            while end < chars.len() && (chars[end] == ' ' || chars[end] == '\t' || chars[end] == '\r') {
                                end += 1;
                            }
                            if chars.get(end) == Some(&'\n') {
                                line += 1;
                                position = end + 1;
                            } else if let Some(&escaped) = chars.get(position + 1) {
                                if escaped != '"' && escaped != '\\' {
                                    content.push('\\');
                                }
                                content.push(escaped);
                                position += 2;
                            } else {
                                position += 1;
                            }
                        }
                        Some(&other) => {
                            if other == '\n' {
                                line += 1;
                            }
                            content.push(other);
                            position += 1;
                        }
                    }
                }
                tokens.push((Token::Text(content), start));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                let token = match character {
                    '(' => Token::Open,
                    ')' => Token::Close,
                    '{' => Token::BraceOpen,
                    '}' => Token::BraceClose,
                    ':' => Token::Colon,
                    ';' => Token::Semicolon,
                    _ => Token::Comma,
                };
                tokens.push((token, line));
                position += 1;
            }
            _ if is_word_char(character) => {
                // a bus range such as A[8:0] keeps its colon
                let start = position;
                let mut bracket = false;
                while position < chars.len() {
                    let inside = chars[position];
                    let comment = inside == '/' && matches!(chars.get(position + 1), Some('*') | Some('/'));
                    if !(is_word_char(inside) || bracket && inside == ':') || comment {
                        break;
                    }
                    bracket = (bracket || inside == '[') && inside != ']';
                    position += 1;
                }
                tokens.push((Token::Word(chars[start..position].iter().collect()), line));
            }
            other => return Err(format!("{file}:{line}: unexpected character '{other}'")),
        }
    }
    Ok(tokens)
}

// PARSER

struct Parser<'a> {
    tokens: Vec<(Token, usize)>,
    position: usize,
    file: &'a str,
    last_line: usize,
}

fn describe(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("'{word}'"),
        Token::Text(text) => format!("\"{text}\""),
        Token::Open => "'('".into(),
        Token::Close => "')'".into(),
        Token::BraceOpen => "'{'".into(),
        Token::BraceClose => "'}'".into(),
        Token::Colon => "':'".into(),
        Token::Semicolon => "';'".into(),
        Token::Comma => "','".into(),
    }
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn line(&self) -> usize {
        self.tokens.get(self.position).map(|(_, line)| *line).unwrap_or(self.last_line)
    }

    fn error(&self, what: &str) -> String {
        let found = self.peek().map(describe).unwrap_or_else(|| "the end of the file".into());
        format!("{}:{}: {what}, found {found}", self.file, self.line())
    }

    fn expect(&mut self, token: Token, what: &str) -> Result<(), String> {
        if self.peek() == Some(&token) {
            self.position += 1;
            Ok(())
        } else {
            Err(self.error(&format!("expected {what}")))
        }
    }

    fn value(&mut self) -> Option<String> {
        match self.peek() {
            Some(Token::Word(text)) | Some(Token::Text(text)) => {
                let text = text.clone();
                self.position += 1;
                Some(text)
            }
            _ => None,
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>, String> {
        self.expect(Token::Open, "'('")?;
        let mut values = Vec::new();
        if self.peek() == Some(&Token::Close) {
            self.position += 1;
            return Ok(values);
        }
        loop {
            values.push(self.value().ok_or_else(|| self.error("expected a value"))?);
            match self.peek() {
                Some(Token::Comma) => self.position += 1,
                Some(Token::Close) => {
                    self.position += 1;
                    return Ok(values);
                }
                _ => return Err(self.error("expected ',' or ')'")),
            }
        }
    }

    /// Statements up to a closing brace, or to the end of the file for the top level.
    fn body(&mut self, group: &mut Group, top: bool) -> Result<(), String> {
        loop {
            let line = self.line();
            let name = match self.peek() {
                None if top => return Ok(()),
                None => {
                    return Err(format!(
                        "{}:{}: group {} ({}) is still open at the end of the file (line {})",
                        self.file,
                        group.line,
                        group.kind,
                        group.args.join(", "),
                        self.last_line
                    ))
                }
                Some(Token::BraceClose) if !top => {
                    group.end = line;
                    self.position += 1;
                    return Ok(());
                }
                Some(Token::BraceClose) => {
                    let closed = group.groups.last().map(|last| format!("; {} ({}) closed at line {}", last.kind, last.name(), last.end)).unwrap_or_default();
                    return Err(format!("{}:{line}: '}}' closes no group{closed}", self.file));
                }
                Some(Token::Word(word)) => word.clone(),
                Some(_) => return Err(self.error("expected an attribute or group name")),
            };
            self.position += 1;
            match self.peek() {
                Some(Token::Colon) => {
                    self.position += 1;
                    let value = self.value().ok_or_else(|| self.error(&format!("expected a value of {name}")))?;
                    // The kit's own files leave out a semicolon at a line end, which OpenSTA also accepts.
                    let line_end = self.line() > self.tokens[self.position - 1].1;
                    if !(line_end && matches!(self.peek(), Some(Token::Word(_)) | Some(Token::BraceClose))) {
                        self.expect(Token::Semicolon, &format!("';' after {name}"))?;
                    }
                    group.attributes.push(Attribute { name, values: vec![value], complex: false, line });
                }
                Some(Token::Open) => {
                    let values = self.arguments()?;
                    match self.peek() {
                        Some(Token::Semicolon) => {
                            self.position += 1;
                            group.attributes.push(Attribute { name, values, complex: true, line });
                        }
                        Some(Token::BraceOpen) => {
                            self.position += 1;
                            let mut inner = Group { kind: name, args: values, line, end: line, attributes: Vec::new(), groups: Vec::new() };
                            self.body(&mut inner, false)?;
                            group.groups.push(inner);
                        }
                        _ => return Err(self.error(&format!("expected ';' or '{{' after {name} (...)"))),
                    }
                }
                _ => return Err(self.error(&format!("expected ':' or '(' after {name}"))),
            }
        }
    }
}

// TABLES

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub kind: String,
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>, // one row for each index_1 entry
    pub line: usize,
}

impl Table {
    pub fn at(&self, row: usize, column: usize) -> Result<f64, String> {
        self.values
            .get(row)
            .and_then(|values| values.get(column))
            .copied()
            .ok_or_else(|| format!("{} at line {} has no point ({}, {})", self.kind, self.line, row + 1, column + 1))
    }

    pub fn least(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::INFINITY, f64::min)
    }

    pub fn greatest(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max)
    }
}

fn numbers(text: &str, file: &str, line: usize) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(str::trim)
        .filter(|word| !word.is_empty())
        .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{file}:{line}: '{word}' is not a number")))
        .collect()
}

// UNITS

/// Each unit in SI: seconds, farads, volts, watts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub voltage: f64,
    pub leakage_power: f64,
}

impl Units {
    /// Internal power tables hold energy, in capacitance times voltage squared.
    pub fn energy(&self) -> f64 {
        self.capacitance * self.voltage * self.voltage
    }
}

fn prefix(text: &str) -> Option<f64> {
    Some(match text {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        _ => return None,
    })
}

fn unit(text: &str, base: &str) -> Option<f64> {
    let text = text.trim();
    let split = text.find(|character: char| character.is_ascii_alphabetic())?;
    let (count, name) = text.split_at(split);
    let count: f64 = if count.trim().is_empty() { 1.0 } else { count.trim().parse().ok()? };
    let lower = name.to_ascii_lowercase();
    let stem = lower.strip_suffix(&base.to_ascii_lowercase())?;
    Some(count * prefix(stem)?)
}

// LIBRARY

#[derive(Clone, Debug)]
pub struct Liberty {
    pub file: String,
    pub library: Group,
    templates: BTreeMap<String, Vec<Vec<f64>>>,
}

impl Liberty {
    pub fn read(path: &Path) -> Result<Liberty, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Liberty::parse(&text, &path.display().to_string())
    }

    /// Reads the text and checks every table in it against its indices.
    pub fn parse(text: &str, file: &str) -> Result<Liberty, String> {
        let tokens = tokenise(text, file)?;
        let last_line = text.lines().count().max(1);
        let mut parser = Parser { tokens, position: 0, file, last_line };
        let mut top = Group { kind: String::new(), args: Vec::new(), line: 1, end: last_line, attributes: Vec::new(), groups: Vec::new() };
        parser.body(&mut top, true)?;
        if let Some(attribute) = top.attributes.first() {
            return Err(format!("{file}:{}: attribute {} stands outside the library group", attribute.line, attribute.name));
        }
        let mut libraries = top.groups.into_iter();
        let library = libraries.next().ok_or_else(|| format!("{file}: no library group"))?;
        if library.kind != "library" {
            return Err(format!("{file}:{}: the file holds {} rather than a library group", library.line, library.kind));
        }
        if let Some(extra) = libraries.next() {
            return Err(format!("{file}:{}: a second top-level group {} after the library", extra.line, extra.kind));
        }

        // TEMPLATES
        let mut templates = BTreeMap::new();
        for group in library.groups.iter().filter(|group| group.kind.ends_with("_template")) {
            let mut indices = Vec::new();
            for (number, index) in ["index_1", "index_2", "index_3"].iter().enumerate() {
                let variable = group.attribute(&format!("variable_{}", number + 1));
                match (variable, group.attribute(index)) {
                    (None, None) => break,
                    (Some(_), Some(attribute)) => indices.push(numbers(&attribute.values.join(","), file, attribute.line)?),
                    // an index may be left to each table
                    (Some(_), None) => indices.push(Vec::new()),
                    (None, Some(attribute)) => return Err(format!("{file}:{}: {index} of template {} has no variable_{}", attribute.line, group.name(), number + 1)),
                }
            }
            templates.insert(group.name().to_string(), indices);
        }

        let liberty = Liberty { file: file.to_string(), library, templates };
        liberty.check_tables(&liberty.library)?;
        Ok(liberty)
    }

    fn check_tables(&self, group: &Group) -> Result<(), String> {
        if group.attribute("values").is_some() {
            self.table_of(group)?;
        }
        group.groups.iter().try_for_each(|inner| self.check_tables(inner))
    }

    fn table_of(&self, group: &Group) -> Result<Table, String> {
        let file = &self.file;
        let template = group.name().to_string();
        let mut indices = if template == "scalar" {
            Vec::new()
        } else {
            self.templates.get(&template).cloned().ok_or_else(|| format!("{file}:{}: {} uses template {template}, which the library does not define", group.line, group.kind))?
        };
        for (number, index) in ["index_1", "index_2", "index_3"].iter().enumerate() {
            if let Some(attribute) = group.attribute(index) {
                let values = numbers(&attribute.values.join(","), file, attribute.line)?;
                if number < indices.len() {
                    indices[number] = values;
                } else if template == "scalar" || number > indices.len() {
                    return Err(format!("{file}:{}: {index} of {} beyond the variables of template {template}", attribute.line, group.kind));
                } else {
                    indices.push(values);
                }
            }
        }
        if let Some(number) = indices.iter().position(Vec::is_empty) {
            return Err(format!("{file}:{}: {} has no index_{}, in itself or in template {template}", group.line, group.kind, number + 1));
        }
        let attribute = group.attribute("values").ok_or_else(|| format!("{file}:{}: {} has no values", group.line, group.kind))?;
        let rows: Vec<Vec<f64>> = attribute.values.iter().map(|row| numbers(row, file, attribute.line)).collect::<Result<_, _>>()?;

        // rows and columns against the indices
        let (row_count, column_count) = match indices.len() {
            0 => (1, 1),
            1 => (1, indices[0].len()),
            2 => (indices[0].len(), indices[1].len()),
            _ => (indices[0].len() * indices[1].len(), indices[2].len()),
        };
        let rows = if indices.len() == 1 && rows.len() > 1 && rows.iter().all(|row| row.len() == 1) { vec![rows.concat()] } else { rows };
        if rows.len() != row_count {
            return Err(format!("{file}:{}: {} has {} rows of values where its indices need {row_count}", attribute.line, group.kind, rows.len()));
        }
        if let Some((number, row)) = rows.iter().enumerate().find(|(_, row)| row.len() != column_count) {
            return Err(format!("{file}:{}: {} row {} has {} values where its indices need {column_count}", attribute.line, group.kind, number + 1, row.len()));
        }
        let mut indices = indices.into_iter();
        Ok(Table {
            kind: group.kind.clone(),
            template,
            index_1: indices.next().unwrap_or_default(),
            index_2: indices.next().unwrap_or_default(),
            values: rows,
            line: group.line,
        })
    }

    fn simple<'a>(&self, group: &'a Group, name: &str, owner: &str) -> Result<Option<&'a str>, String> {
        let mut found = group.attributes.iter().filter(|attribute| attribute.name == name && !attribute.complex);
        let first = found.next();
        if let (Some(first), Some(second)) = (first, found.next()) {
            return Err(format!("{}:{}: {owner} gives {name} twice (also line {})", self.file, second.line, first.line));
        }
        Ok(first.map(|attribute| attribute.values[0].as_str()))
    }

    fn text(&self, group: &Group, name: &str, owner: &str) -> Result<String, String> {
        self.simple(group, name, owner)?.map(String::from).ok_or_else(|| format!("{}:{}: {owner} has no {name}", self.file, group.line))
    }

    fn optional_text(&self, group: &Group, name: &str, owner: &str) -> Result<Option<String>, String> {
        Ok(self.simple(group, name, owner)?.map(String::from))
    }

    fn number(&self, group: &Group, name: &str, owner: &str) -> Result<f64, String> {
        let text = self.text(group, name, owner)?;
        let line = group.attributes.iter().find(|attribute| attribute.name == name).map(|attribute| attribute.line).unwrap_or(group.line);
        text.trim().parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{}:{line}: {name} of {owner} is '{text}', not a number", self.file))
    }

    fn table(&self, group: &Group, kind: &str, owner: &str) -> Result<Table, String> {
        let mut found = group.groups_of(kind);
        let table = found.next().ok_or_else(|| format!("{}:{}: {owner} has no {kind} table", self.file, group.line))?;
        if let Some(second) = found.next() {
            return Err(format!("{}:{}: {owner} has a second {kind} table", self.file, second.line));
        }
        self.table_of(table)
    }

    pub fn name(&self) -> &str {
        self.library.name()
    }

    fn operating_conditions(&self) -> Result<&Group, String> {
        let owner = format!("library {}", self.name());
        let all: Vec<&Group> = self.library.groups_of("operating_conditions").collect();
        match self.optional_text(&self.library, "default_operating_conditions", &owner)? {
            Some(name) => all
                .into_iter()
                .find(|group| group.name() == name)
                .ok_or_else(|| format!("{}: default_operating_conditions names {name}, which the library does not define", self.file)),
            None if all.len() == 1 => Ok(all[0]),
            None => Err(format!("{}:{}: {owner} has no default_operating_conditions", self.file, self.library.line)),
        }
    }

    pub fn voltage(&self) -> Result<f64, String> {
        let conditions = self.operating_conditions()?;
        self.number(conditions, "voltage", &format!("operating_conditions {}", conditions.name()))
    }

    pub fn temperature(&self) -> Result<f64, String> {
        let conditions = self.operating_conditions()?;
        self.number(conditions, "temperature", &format!("operating_conditions {}", conditions.name()))
    }

    pub fn units(&self) -> Result<Units, String> {
        let owner = format!("library {}", self.name());
        let read = |name: &str, base: &str| -> Result<f64, String> {
            let text = self.text(&self.library, name, &owner)?;
            unit(&text, base).ok_or_else(|| format!("{}: {name} '{text}' is not a multiple of {base}", self.file))
        };
        let load = self
            .library
            .attributes
            .iter()
            .find(|attribute| attribute.name == "capacitive_load_unit" && attribute.complex)
            .ok_or_else(|| format!("{}:{}: {owner} has no capacitive_load_unit", self.file, self.library.line))?;
        let capacitance = match load.values.as_slice() {
            [count, name] => count.trim().parse::<f64>().ok().and_then(|count| unit(name, "f").map(|scale| count * scale)),
            _ => None,
        }
        .ok_or_else(|| format!("{}:{}: capacitive_load_unit ({}) is not (count, unit)", self.file, load.line, load.values.join(", ")))?;
        Ok(Units { time: read("time_unit", "s")?, capacitance, voltage: read("voltage_unit", "V")?, leakage_power: read("leakage_power_unit", "W")? })
    }

    pub fn cells(&self) -> Vec<LibCell<'_>> {
        self.library.groups_of("cell").map(|group| LibCell { lib: self, group, label: format!("cell {}", group.name()) }).collect()
    }

    pub fn cell(&self, name: &str) -> Result<LibCell<'_>, String> {
        let mut found = self.cells().into_iter().filter(|cell| cell.name() == name);
        let cell = found.next().ok_or_else(|| format!("{}: library {} has no cell {name}", self.file, self.name()))?;
        if found.next().is_some() {
            return Err(format!("{}: library {} defines cell {name} twice", self.file, self.name()));
        }
        Ok(cell)
    }
}

// CELLS, PINS AND ARCS

#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: Option<String>,
    pub value: f64,
}

pub struct LibCell<'a> {
    lib: &'a Liberty,
    group: &'a Group,
    label: String,
}

impl<'a> LibCell<'a> {
    pub fn name(&self) -> &'a str {
        self.group.name()
    }

    pub fn line(&self) -> usize {
        self.group.line
    }

    pub fn area(&self) -> Result<f64, String> {
        self.lib.number(self.group, "area", &self.label)
    }

    pub fn cell_leakage_power(&self) -> Result<f64, String> {
        self.lib.number(self.group, "cell_leakage_power", &self.label)
    }

    pub fn leakage_power(&self) -> Result<Vec<Leakage>, String> {
        self.group
            .groups_of("leakage_power")
            .map(|group| {
                let owner = format!("leakage_power of {} at line {}", self.label, group.line);
                Ok(Leakage { when: self.lib.optional_text(group, "when", &owner)?, value: self.lib.number(group, "value", &owner)? })
            })
            .collect()
    }

    pub fn pins(&self) -> Vec<LibPin<'a>> {
        self.group
            .groups_of("pin")
            .map(|group| LibPin { lib: self.lib, group, label: format!("{} pin {}", self.label, group.name()) })
            .collect()
    }

    pub fn pin(&self, name: &str) -> Result<LibPin<'a>, String> {
        self.pins().into_iter().find(|pin| pin.name() == name).ok_or_else(|| format!("{}:{}: {} has no pin {name}", self.lib.file, self.group.line, self.label))
    }
}

pub struct LibPin<'a> {
    lib: &'a Liberty,
    group: &'a Group,
    label: String,
}

impl<'a> LibPin<'a> {
    pub fn name(&self) -> &'a str {
        self.group.name()
    }

    pub fn direction(&self) -> Result<String, String> {
        self.lib.text(self.group, "direction", &self.label)
    }

    pub fn function(&self) -> Result<String, String> {
        self.lib.text(self.group, "function", &self.label)
    }

    pub fn capacitance(&self) -> Result<f64, String> {
        self.lib.number(self.group, "capacitance", &self.label)
    }

    pub fn rise_capacitance(&self) -> Result<f64, String> {
        self.lib.number(self.group, "rise_capacitance", &self.label)
    }

    pub fn fall_capacitance(&self) -> Result<f64, String> {
        self.lib.number(self.group, "fall_capacitance", &self.label)
    }

    pub fn max_capacitance(&self) -> Result<f64, String> {
        self.lib.number(self.group, "max_capacitance", &self.label)
    }

    pub fn max_transition(&self) -> Result<f64, String> {
        self.lib.number(self.group, "max_transition", &self.label)
    }

    pub fn timing(&self) -> Vec<Timing<'a>> {
        self.group
            .groups_of("timing")
            .map(|group| Timing { lib: self.lib, group, label: format!("timing of {} at line {}", self.label, group.line) })
            .collect()
    }

    pub fn internal_power(&self) -> Vec<InternalPower<'a>> {
        self.group
            .groups_of("internal_power")
            .map(|group| InternalPower { lib: self.lib, group, label: format!("internal_power of {} at line {}", self.label, group.line) })
            .collect()
    }
}

pub struct Timing<'a> {
    lib: &'a Liberty,
    group: &'a Group,
    label: String,
}

impl<'a> Timing<'a> {
    pub fn line(&self) -> usize {
        self.group.line
    }

    pub fn related_pin(&self) -> Result<String, String> {
        self.lib.text(self.group, "related_pin", &self.label)
    }

    pub fn timing_sense(&self) -> Result<String, String> {
        self.lib.text(self.group, "timing_sense", &self.label)
    }

    pub fn timing_type(&self) -> Result<String, String> {
        self.lib.text(self.group, "timing_type", &self.label)
    }

    /// None where the arc holds in every side state.
    pub fn when(&self) -> Result<Option<String>, String> {
        self.lib.optional_text(self.group, "when", &self.label)
    }

    pub fn sdf_cond(&self) -> Result<Option<String>, String> {
        self.lib.optional_text(self.group, "sdf_cond", &self.label)
    }

    pub fn cell_rise(&self) -> Result<Table, String> {
        self.lib.table(self.group, "cell_rise", &self.label)
    }

    pub fn cell_fall(&self) -> Result<Table, String> {
        self.lib.table(self.group, "cell_fall", &self.label)
    }

    pub fn rise_transition(&self) -> Result<Table, String> {
        self.lib.table(self.group, "rise_transition", &self.label)
    }

    pub fn fall_transition(&self) -> Result<Table, String> {
        self.lib.table(self.group, "fall_transition", &self.label)
    }
}

pub struct InternalPower<'a> {
    lib: &'a Liberty,
    group: &'a Group,
    label: String,
}

impl<'a> InternalPower<'a> {
    pub fn line(&self) -> usize {
        self.group.line
    }

    pub fn related_pin(&self) -> Result<String, String> {
        self.lib.text(self.group, "related_pin", &self.label)
    }

    pub fn when(&self) -> Result<Option<String>, String> {
        self.lib.optional_text(self.group, "when", &self.label)
    }

    pub fn rise_power(&self) -> Result<Table, String> {
        self.lib.table(self.group, "rise_power", &self.label)
    }

    pub fn fall_power(&self) -> Result<Table, String> {
        self.lib.table(self.group, "fall_power", &self.label)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = include_str!("../../tests/cases/osc_sample.lib");

    fn sample() -> Liberty {
        Liberty::parse(SAMPLE, "osc_sample.lib").unwrap()
    }

    fn kit_path(corner: &str) -> std::path::PathBuf {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        Path::new(&root).join(format!("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"))
    }

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines().position(|line| line.contains(needle)).unwrap() + 1
    }

    #[test]
    fn reads_the_sample() {
        let lib = sample();
        assert_eq!(lib.name(), "osc_typ_1p20V_25C");
        assert_eq!(lib.voltage().unwrap(), 1.2);
        assert_eq!(lib.temperature().unwrap(), 25.0);
        let units = lib.units().unwrap();
        assert_eq!((units.time, units.capacitance, units.voltage, units.leakage_power), (1e-9, 1e-12, 1.0, 1e-12));
        let cell = lib.cell("osc_pg_1").unwrap();
        assert_eq!(cell.area().unwrap(), 23.5872);
        assert_eq!(cell.cell_leakage_power().unwrap(), 180.5);
        let leakage = cell.leakage_power().unwrap();
        assert_eq!(leakage.len(), 4);
        assert_eq!(leakage[0], Leakage { when: Some("!A&!B".into()), value: 170.1 });
        let a = cell.pin("A").unwrap();
        assert_eq!(a.direction().unwrap(), "input");
        assert_eq!((a.capacitance().unwrap(), a.rise_capacitance().unwrap(), a.fall_capacitance().unwrap()), (0.00321, 0.00318, 0.00324));
        assert_eq!(a.max_transition().unwrap(), 2.5074);
        let g = cell.pin("G").unwrap();
        assert_eq!(g.function().unwrap(), "(A&B)");
        assert_eq!(g.max_capacitance().unwrap(), 0.3);
        let timing = &g.timing()[0];
        assert_eq!(timing.related_pin().unwrap(), "A");
        assert_eq!(timing.timing_sense().unwrap(), "positive_unate");
        assert_eq!(timing.timing_type().unwrap(), "combinational");
        assert_eq!(timing.when().unwrap().as_deref(), Some("B"));
        assert_eq!(timing.sdf_cond().unwrap().as_deref(), Some("(B == 1'b1)"));

        // indices from the template, as the tables give none
        let rise = timing.cell_rise().unwrap();
        assert_eq!(rise.index_1, [0.0186, 0.0966, 0.3294, 1.263, 2.5074]);
        assert_eq!(rise.index_2, [0.001, 0.0234, 0.0648, 0.18, 0.3]);
        assert_eq!(rise.at(1, 1).unwrap(), 0.166);
        assert_eq!(timing.cell_fall().unwrap().at(0, 0).unwrap(), 0.038);
        assert_eq!(timing.rise_transition().unwrap().at(4, 4).unwrap(), 1.915);
        assert_eq!(timing.fall_transition().unwrap().at(0, 4).unwrap(), 0.9);
        let power = &g.internal_power()[0];
        assert_eq!(power.related_pin().unwrap(), "A");
        assert_eq!(power.rise_power().unwrap().at(1, 1).unwrap(), 0.0022);
        assert_eq!(power.fall_power().unwrap().at(4, 4).unwrap(), 0.0023);
    }

    #[test]
    fn reads_the_kit() {
        let path = kit_path("typ_1p20V_25C");
        let lib = Liberty::read(&path).unwrap_or_else(|error| panic!("the kit's typical Liberty must be readable: {error}"));
        assert_eq!(lib.name(), "sg13g2_stdcell_typ_1p20V_25C");
        assert_eq!(lib.voltage().unwrap(), 1.2);
        let xor = lib.cell("sg13g2_xor2_1").unwrap();
        assert_eq!(xor.area().unwrap(), 14.5152);
        let x = xor.pin("X").unwrap();
        assert_eq!(x.function().unwrap(), "(A^B)");
        let arc = x.timing().into_iter().find(|timing| timing.related_pin().unwrap() == "A" && timing.when().unwrap().as_deref() == Some("!B")).unwrap();
        assert_eq!(arc.timing_sense().unwrap(), "positive_unate");
        assert_eq!(arc.sdf_cond().unwrap().as_deref(), Some("(B == 1'b0)"));
        let rise = arc.cell_rise().unwrap();
        assert_eq!(rise.at(0, 0).unwrap(), 0.0718354);
        assert_eq!(rise.index_2.len(), 7);

        // the default arc has no when
        assert!(x.timing().iter().any(|timing| timing.when().unwrap().is_none()));
        for corner in ["slow_1p08V_125C", "fast_1p32V_m40C"] {
            let lib = Liberty::read(&kit_path(corner)).unwrap();
            assert!(lib.cell("sg13g2_xor2_1").unwrap().area().unwrap() > 0.0);
        }
    }

    #[test]
    fn refuses_garbled_files() {
        let brace = SAMPLE.replacen("  cell (osc_pg_1) {\n", "  cell (osc_pg_1) {\n    pin (Z) {\n", 1);
        let error = Liberty::parse(&brace, "brace.lib").unwrap_err();
        assert!(error.starts_with("brace.lib:3: group library (osc_typ_1p20V_25C) is still open"), "{error}");

        let extra = SAMPLE.replacen("      value : 185.2;\n    }\n", "      value : 185.2;\n    }\n    }\n", 1);
        let error = Liberty::parse(&extra, "extra.lib").unwrap_err();
        let last = extra.lines().count();
        assert_eq!(error, format!("extra.lib:{last}: '}}' closes no group; library (osc_typ_1p20V_25C) closed at line {}", last - 1));

        let token = SAMPLE.replacen("area : 23.5872;", "area : 23.5872 @;", 1);
        let error = Liberty::parse(&token, "token.lib").unwrap_err();
        assert!(error.contains(&format!("token.lib:{}: unexpected character '@'", line_of(&token, "23.5872 @"))), "{error}");

        let two = SAMPLE.replacen("area : 23.5872;", "area : 23.5872 24;", 1);
        let error = Liberty::parse(&two, "two.lib").unwrap_err();
        assert_eq!(error, format!("two.lib:{}: expected ';' after area, found '24'", line_of(&two, "23.5872 24")));

        // a row short of index_1
        let rows = SAMPLE.replacen("            \"0.24, 0.37, 0.535, 0.978, 1.436\" \\\n", "", 1).replacen("\"0.17, 0.29, 0.451, 0.892, 1.35\", \\", "\"0.17, 0.29, 0.451, 0.892, 1.35\" \\", 1);
        let error = Liberty::parse(&rows, "rows.lib").unwrap_err();
        let values_line = line_of(&rows, "0.041, 0.152") - 1;
        assert_eq!(error, format!("rows.lib:{values_line}: cell_rise has 4 rows of values where its indices need 5"));

        // a column short of index_2
        let columns = SAMPLE.replacen("\"0.041, 0.152, 0.311, 0.752, 1.21\"", "\"0.041, 0.152, 0.311, 0.752\"", 1);
        let error = Liberty::parse(&columns, "columns.lib").unwrap_err();
        assert!(error.contains("cell_rise row 1 has 4 values where its indices need 5"), "{error}");

        let word = SAMPLE.replacen("0.041, 0.152", "0.041, 0.l52", 1);
        let error = Liberty::parse(&word, "word.lib").unwrap_err();
        assert!(error.contains("'0.l52' is not a number"), "{error}");

        let comment = format!("{SAMPLE}\n/* open");
        assert!(Liberty::parse(&comment, "comment.lib").unwrap_err().contains("comment is not closed"));
        let template = SAMPLE.replacen("cell_rise (delay_5x5)", "cell_rise (delay_9x9)", 1);
        assert!(Liberty::parse(&template, "template.lib").unwrap_err().contains("template delay_9x9, which the library does not define"));
    }

    #[test]
    fn reads_general_syntax() {
        let text = "// leading comment\nlibrary (tiny) {\n  time_unit : \"1ps\";\n  voltage_unit : \"1mV\";\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, ff);\n  \
                    table : \"L H ,\\\n    H L\";\n  define (\"a\", \"library\", \"boolean\");\n  operating_conditions (only) { voltage : 1.1; temperature : -40; }\n  \
                    cell (c) { area : 1e1\n pin (A[3:0]) { direction : input; }\n pin (Y) { direction : output; timing () { related_pin : A; cell_rise (scalar) { values (\"0.5\"); } } } }\n}\n";
        let lib = Liberty::parse(text, "tiny.lib").unwrap();
        assert_eq!(lib.library.attribute("table").unwrap().values, ["L H ,    H L"]);
        assert_eq!(lib.library.attribute("define").unwrap().values.len(), 3);
        assert_eq!(lib.voltage().unwrap(), 1.1);
        assert_eq!(lib.temperature().unwrap(), -40.0);
        let units = lib.units().unwrap();
        assert_eq!((units.time, units.capacitance, units.voltage, units.leakage_power), (1e-12, 1e-15, 1e-3, 1e-9));
        let cell = lib.cell("c").unwrap();
        assert_eq!(cell.area().unwrap(), 10.0);
        assert_eq!(cell.pins()[0].name(), "A[3:0]");
        let timing = &cell.pin("Y").unwrap().timing()[0];
        assert_eq!(timing.cell_rise().unwrap().at(0, 0).unwrap(), 0.5);
    }

    #[test]
    fn missing_attributes_are_errors() {
        let lib = sample();
        let cell = lib.cell("osc_pg_1").unwrap();
        let error = cell.pin("G").unwrap().capacitance().unwrap_err();
        assert!(error.contains("cell osc_pg_1 pin G has no capacitance"), "{error}");
        assert!(cell.pin("A").unwrap().function().unwrap_err().contains("has no function"));
        assert!(cell.pin("Q").is_err());
        assert!(lib.cell("nokit_cell").is_err());
        let error = cell.pin("A").unwrap().max_capacitance().unwrap_err();
        assert!(error.contains("pin A has no max_capacitance"), "{error}");

        let no_area = SAMPLE.replacen("    area : 23.5872;\n", "", 1);
        let lib = Liberty::parse(&no_area, "no_area.lib").unwrap();
        assert!(lib.cell("osc_pg_1").unwrap().area().unwrap_err().contains("cell osc_pg_1 has no area"));
        let twice = SAMPLE.replacen("    area : 23.5872;\n", "    area : 23.5872;\n    area : 24;\n", 1);
        let lib = Liberty::parse(&twice, "twice.lib").unwrap();
        assert!(lib.cell("osc_pg_1").unwrap().area().unwrap_err().contains("gives area twice"));
        let text = SAMPLE.replacen("area : 23.5872;", "area : wide;", 1);
        let lib = Liberty::parse(&text, "text.lib").unwrap();
        assert!(lib.cell("osc_pg_1").unwrap().area().unwrap_err().contains("not a number"));
        let no_table = SAMPLE.replacen("        cell_fall (delay_5x5) {", "        cell_fell (delay_5x5) {", 1);
        let lib = Liberty::parse(&no_table, "no_table.lib").unwrap();
        let error = lib.cell("osc_pg_1").unwrap().pin("G").unwrap().timing()[0].cell_fall().unwrap_err();
        assert!(error.contains("has no cell_fall table"), "{error}");
    }
}
