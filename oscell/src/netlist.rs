// CDL reader for the cell schematics.

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    Nmos,
    Pmos,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub width_nm: i64,
    pub length_nm: i64,
    pub multiplier: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Supply,
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, Direction>,
    pub devices: Vec<Device>,
}

#[derive(Debug)]
pub struct NetlistError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.message)
    }
}

impl std::error::Error for NetlistError {}

pub const NMOS_MODEL: &str = "sg13_lv_nmos";
pub const PMOS_MODEL: &str = "sg13_lv_pmos";

/// SPICE number with an engineering suffix, in metres, returned in nanometres.
fn parse_length(text: &str) -> Option<i64> {
    let lower = text.trim().to_ascii_lowercase();
    let lower = lower.trim_end_matches('m');
    let (digits, scale) = match lower.chars().last()? {
        'u' => (&lower[..lower.len() - 1], 1e3),
        'n' => (&lower[..lower.len() - 1], 1.0),
        'p' => (&lower[..lower.len() - 1], 1e-3),
        _ => (lower, 1e9),
    };
    let value: f64 = digits.parse().ok()?;
    if !value.is_finite() || value <= 0.0 {
        return None;
    }
    let nm = value * scale;
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 {
        return None;
    }
    Some(rounded as i64)
}

pub fn read(path: &Path) -> Result<Vec<Subckt>, NetlistError> {
    let text = std::fs::read_to_string(path).map_err(|error| NetlistError {
        file: path.display().to_string(),
        line: 0,
        message: format!("cannot read: {error}"),
    })?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, file: &str) -> Result<Vec<Subckt>, NetlistError> {
    let fail = |line: usize, message: String| NetlistError { file: file.to_string(), line, message };

    // CONTINUATION LINES
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) if !previous.starts_with('*') => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                _ => return Err(fail(number, "continuation line with nothing to continue".into())),
            }
        } else {
            lines.push((number, trimmed.to_string()));
        }
    }

    let mut cells = Vec::new();
    let mut current: Option<(usize, Subckt)> = None;
    for (number, line) in lines {
        if line.is_empty() {
            continue;
        }
        let upper = line.to_ascii_uppercase();
        if let Some(info) = upper.strip_prefix("*.PININFO") {
            let Some((_, cell)) = current.as_mut() else {
                return Err(fail(number, "*.PININFO outside a .SUBCKT".into()));
            };
            let original = &line[line.len() - info.len()..];
            for item in original.split_whitespace() {
                let Some((pin, direction)) = item.split_once(':') else {
                    return Err(fail(number, format!("bad PININFO entry '{item}'")));
                };
                let direction = match direction.to_ascii_uppercase().as_str() {
                    "I" => Direction::Input,
                    "O" => Direction::Output,
                    "B" | "P" | "G" => Direction::Supply,
                    other => return Err(fail(number, format!("bad PININFO direction '{other}' for {pin}"))),
                };
                cell.directions.insert(pin.to_string(), direction);
            }
            continue;
        }
        if line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if upper.starts_with(".SUBCKT") {
            if current.is_some() {
                return Err(fail(number, ".SUBCKT inside a .SUBCKT".into()));
            }
            if words.len() < 2 {
                return Err(fail(number, ".SUBCKT without a name".into()));
            }
            current = Some((
                number,
                Subckt {
                    name: words[1].to_string(),
                    ports: words[2..].iter().map(|word| word.to_string()).collect(),
                    directions: BTreeMap::new(),
                    devices: Vec::new(),
                },
            ));
        } else if upper.starts_with(".ENDS") {
            let Some((_, cell)) = current.take() else {
                return Err(fail(number, ".ENDS without .SUBCKT".into()));
            };
            for port in &cell.ports {
                if !cell.directions.contains_key(port) {
                    return Err(fail(number, format!("port {port} of {} has no PININFO direction", cell.name)));
                }
            }
            cells.push(cell);
        } else if upper.starts_with('M') {
            let Some((_, cell)) = current.as_mut() else {
                return Err(fail(number, "device outside a .SUBCKT".into()));
            };
            if words.len() < 6 {
                return Err(fail(number, format!("device line needs four nets and a model: '{line}'")));
            }
            let kind = match words[5] {
                NMOS_MODEL => Kind::Nmos,
                PMOS_MODEL => Kind::Pmos,
                other => return Err(fail(number, format!("unknown device model '{other}'"))),
            };
            let mut width = None;
            let mut length = None;
            let mut multiplier = 1u32;
            for word in &words[6..] {
                let Some((key, value)) = word.split_once('=') else {
                    return Err(fail(number, format!("bad parameter '{word}'")));
                };
                match key.to_ascii_lowercase().as_str() {
                    "w" => width = Some(parse_length(value).ok_or_else(|| fail(number, format!("bad width '{value}'")))?),
                    "l" => length = Some(parse_length(value).ok_or_else(|| fail(number, format!("bad length '{value}'")))?),
                    "m" => {
                        multiplier = value.parse().map_err(|_| fail(number, format!("bad multiplier '{value}'")))?;
                        if multiplier == 0 {
                            return Err(fail(number, "multiplier of zero".into()));
                        }
                    }
                    "ng" => {
                        if value != "1" {
                            return Err(fail(number, format!("ng={value}: fold with m or parallel devices")));
                        }
                    }
                    other => return Err(fail(number, format!("unknown parameter '{other}'"))),
                }
            }
            let width_nm = width.ok_or_else(|| fail(number, "device without w".into()))?;
            let length_nm = length.ok_or_else(|| fail(number, "device without l".into()))?;
            cell.devices.push(Device {
                name: words[0].to_string(),
                kind,
                drain: words[1].to_string(),
                gate: words[2].to_string(),
                source: words[3].to_string(),
                bulk: words[4].to_string(),
                width_nm,
                length_nm,
                multiplier,
            });
        } else {
            return Err(fail(number, format!("unrecognised line '{line}'")));
        }
    }
    if let Some((start, cell)) = current {
        return Err(fail(start, format!(".SUBCKT {} has no .ENDS", cell.name)));
    }
    if cells.is_empty() {
        return Err(fail(0, "no .SUBCKT found".into()));
    }
    Ok(cells)
}

impl Subckt {
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.ports.clone();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    pub fn supply(&self, kind: Kind) -> Option<&str> {
        let wanted = match kind {
            Kind::Nmos => "VSS",
            Kind::Pmos => "VDD",
        };
        self.ports.iter().find(|port| port.as_str() == wanted).map(|port| port.as_str())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "\
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
.ENDS
";

    #[test]
    fn reads_inverter() {
        let cells = parse(INVERTER, "inv.cdl").unwrap();
        assert_eq!(cells.len(), 1);
        let cell = &cells[0];
        assert_eq!(cell.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(cell.devices[0].width_nm, 740);
        assert_eq!(cell.devices[1].width_nm, 1120);
        assert_eq!(cell.devices[1].length_nm, 130);
        assert_eq!(cell.directions["Y"], Direction::Output);
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        let garbled = INVERTER.replace("w=740.00n", "w=7x0n");
        let error = parse(&garbled, "inv.cdl").unwrap_err();
        assert_eq!(error.line, 3);
        assert!(error.message.contains("bad width"), "{error}");

        let missing_end = INVERTER.replace(".ENDS", "");
        assert!(parse(&missing_end, "inv.cdl").unwrap_err().message.contains("no .ENDS"));

        let foreign = INVERTER.replace("sg13_lv_nmos", "nokit_nmos");
        assert!(parse(&foreign, "inv.cdl").unwrap_err().message.contains("nokit_nmos"));

        let stray = INVERTER.replace("MN0", "XN0");
        assert!(parse(&stray, "inv.cdl").unwrap_err().message.contains("unrecognised"));

        let short = INVERTER.replace("MN0 Y A VSS VSS", "MN0 Y A");
        assert!(parse(&short, "inv.cdl").is_err());

        assert!(parse("\u{0}\u{1}binary junk\n", "junk.cdl").is_err());
        assert!(parse("", "empty.cdl").unwrap_err().message.contains("no .SUBCKT"));
    }
}
