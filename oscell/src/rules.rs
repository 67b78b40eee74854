// Rule values from the kit's KLayout deck, by key or by rule name.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::geom::nm;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Term {
    key: Option<String>,
    deck: Option<String>,
    rule: String,
    #[allow(dead_code)]
    what: String,
}

/// Every term the layout model uses, in nm (areas in nm2).
#[derive(Clone, Debug, PartialEq)]
pub struct Rules {
    pub grid: i64,
    pub gate_length_min: i64,
    pub poly_space: i64,
    pub poly_endcap: i64,
    pub poly_to_activ: i64,
    pub poly_area: i64,
    pub activ_width: i64,
    pub activ_space: i64,
    pub activ_extension: i64,
    pub contact_size: i64,
    pub contact_space: i64,
    pub activ_over_contact: i64,
    pub poly_over_contact: i64,
    pub gate_contact_to_activ: i64,
    pub contact_to_gate: i64,
    pub metal1_width: i64,
    pub metal1_space: i64,
    pub metal1_over_contact: i64,
    pub metal1_endcap: i64,
    pub metal1_area: i64,
    pub via1_size: i64,
    pub via1_space: i64,
    pub metal1_over_via1: i64,
    pub metal1_endcap_via1: i64,
    pub metal2_width: i64,
    pub metal2_space: i64,
    pub metal2_over_via1: i64,
    pub metal2_endcap: i64,
    pub metal2_area: i64,
    pub psd_over_pactiv: i64,
    pub psd_to_nactiv: i64,
    pub psd_over_pgate: i64,
    pub psd_to_ngate: i64,
    pub nwell_over_pactiv: i64,
    pub nwell_to_nactiv: i64,
}

#[derive(Debug)]
pub struct RuleError(pub String);

impl std::fmt::Display for RuleError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for RuleError {}

/// The kit's folder under PDK_ROOT; a kit that is not installed stops here.
pub fn kit_root(kit: &str) -> Result<PathBuf, RuleError> {
    let root = std::env::var("PDK_ROOT").map_err(|_| RuleError("PDK_ROOT is not set".into()))?;
    let path = Path::new(&root).join(kit);
    if !path.is_dir() {
        return Err(RuleError(format!("kit {kit} is not installed under PDK_ROOT ({root})")));
    }
    Ok(path)
}

pub fn deck_folder(kit_root: &Path) -> PathBuf {
    kit_root.join("libs.tech/klayout/tech/drc/rule_decks")
}

/// Value of a rule that the deck states only in its rule text, e.g. output("M2.c1", "... = 0.05").
fn deck_value(deck: &str, rule: &str) -> Option<f64> {
    let marker = format!("output(\"{rule}\"");
    let start = deck.find(&marker)? + marker.len();
    let rest = &deck[start..];
    let open = rest.find('"')? + 1;
    let close = open + rest[open..].find('"')?;
    let text = &rest[open..close];
    let value = text.rsplit('=').next()?.trim();
    value.parse().ok()
}

pub fn load(terms_path: &Path, kit_root: &Path) -> Result<Rules, RuleError> {
    let folder = deck_folder(kit_root);
    let json_path = folder.join("sg13g2_tech_default.json");
    let deck_path = folder.join("sg13g2_maximal.drc");
    let json_text = std::fs::read_to_string(&json_path)
        .map_err(|error| RuleError(format!("cannot read {}: {error}", json_path.display())))?;
    let json: serde_json::Value = serde_json::from_str(&json_text)
        .map_err(|error| RuleError(format!("{} is not JSON: {error}", json_path.display())))?;
    let values = json
        .get("drc_rules")
        .and_then(|rules| rules.as_object())
        .ok_or_else(|| RuleError(format!("{} has no drc_rules table", json_path.display())))?;
    let deck = std::fs::read_to_string(&deck_path)
        .map_err(|error| RuleError(format!("cannot read {}: {error}", deck_path.display())))?;
    let terms_text = std::fs::read_to_string(terms_path)
        .map_err(|error| RuleError(format!("cannot read {}: {error}", terms_path.display())))?;
    let terms: BTreeMap<String, Term> = toml::from_str(&terms_text)
        .map_err(|error| RuleError(format!("{}: {error}", terms_path.display())))?;
    resolve(&terms, |key| values.get(key).and_then(|value| value.as_f64()), |rule| deck_value(&deck, rule))
}

fn resolve(
    terms: &BTreeMap<String, Term>,
    by_key: impl Fn(&str) -> Option<f64>,
    by_rule: impl Fn(&str) -> Option<f64>,
) -> Result<Rules, RuleError> {
    let mut found: BTreeMap<&str, f64> = BTreeMap::new();
    for (name, term) in terms {
        let value = match (&term.key, &term.deck) {
            (Some(key), None) => by_key(key).ok_or_else(|| {
                RuleError(format!("rule key {key} ({}, term {name}) is not in sg13g2_tech_default.json", term.rule))
            })?,
            (None, Some(rule)) => by_rule(rule)
                .ok_or_else(|| RuleError(format!("rule {rule} (term {name}) is not stated in sg13g2_maximal.drc")))?,
            _ => return Err(RuleError(format!("term {name} needs exactly one of key and deck"))),
        };
        found.insert(name.as_str(), value);
    }
    let length = |name: &str| -> Result<i64, RuleError> {
        found
            .get(name)
            .map(|value| nm(*value))
            .ok_or_else(|| RuleError(format!("tech/rule_terms.toml has no term {name}")))
    };
    let area = |name: &str| -> Result<i64, RuleError> {
        found
            .get(name)
            .map(|value| (value * 1e6).round() as i64)
            .ok_or_else(|| RuleError(format!("tech/rule_terms.toml has no term {name}")))
    };
    Ok(Rules {
        grid: length("grid")?,
        gate_length_min: length("gate_length_min")?,
        poly_space: length("poly_space")?,
        poly_endcap: length("poly_endcap")?,
        poly_to_activ: length("poly_to_activ")?,
        poly_area: area("poly_area")?,
        activ_width: length("activ_width")?,
        activ_space: length("activ_space")?,
        activ_extension: length("activ_extension")?,
        contact_size: length("contact_size")?,
        contact_space: length("contact_space")?,
        activ_over_contact: length("activ_over_contact")?,
        poly_over_contact: length("poly_over_contact")?,
        gate_contact_to_activ: length("gate_contact_to_activ")?,
        contact_to_gate: length("contact_to_gate")?,
        metal1_width: length("metal1_width")?,
        metal1_space: length("metal1_space")?,
        metal1_over_contact: length("metal1_over_contact")?,
        metal1_endcap: length("metal1_endcap")?,
        metal1_area: area("metal1_area")?,
        via1_size: length("via1_size")?,
        via1_space: length("via1_space")?,
        metal1_over_via1: length("metal1_over_via1")?,
        metal1_endcap_via1: length("metal1_endcap_via1")?,
        metal2_width: length("metal2_width")?,
        metal2_space: length("metal2_space")?,
        metal2_over_via1: length("metal2_over_via1")?,
        metal2_endcap: length("metal2_endcap")?,
        metal2_area: area("metal2_area")?,
        psd_over_pactiv: length("psd_over_pactiv")?,
        psd_to_nactiv: length("psd_to_nactiv")?,
        psd_over_pgate: length("psd_over_pgate")?,
        psd_to_ngate: length("psd_to_ngate")?,
        nwell_over_pactiv: length("nwell_over_pactiv")?,
        nwell_to_nactiv: length("nwell_to_nactiv")?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_rule_text_by_name() {
        let deck = r#"end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.05")"#;
        assert_eq!(deck_value(deck, "M2.c1"), Some(0.05));
        assert_eq!(deck_value(deck, "M2.c9"), None);
    }

    #[test]
    fn missing_key_is_named() {
        let mut terms = BTreeMap::new();
        terms.insert(
            "contact_to_gate".to_string(),
            Term { key: Some("Cnt_f".into()), deck: None, rule: "Cnt.f".into(), what: String::new() },
        );
        let error = resolve(&terms, |_| None, |_| None).unwrap_err();
        assert!(error.0.contains("Cnt_f"), "{error}");
        assert!(error.0.contains("Cnt.f"), "{error}");

        terms.insert(
            "metal2_endcap".to_string(),
            Term { key: None, deck: Some("M2.c1".into()), rule: "M2.c1".into(), what: String::new() },
        );
        let error = resolve(&terms, |_| Some(0.11), |_| None).unwrap_err();
        assert!(error.0.contains("M2.c1"), "{error}");

        let error = resolve(&terms, |_| Some(0.11), |_| Some(0.05)).unwrap_err();
        assert!(error.0.contains("has no term grid"), "{error}");
    }
}
