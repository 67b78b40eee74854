// The measured cell template, tech/sg13g2_template.toml.

use std::path::Path;

use serde::Deserialize;

use crate::geom::nm;

#[derive(Deserialize)]
struct File {
    source: Source,
    row: Row,
    rails: Rails,
    nwell: Nwell,
    psd: Psd,
    tap: Tap,
    tracks: Tracks,
}

#[derive(Deserialize)]
struct Source {
    kit: String,
}

#[derive(Deserialize)]
struct Row {
    site: String,
    site_width: f64,
    height: f64,
}

#[derive(Deserialize)]
struct Rails {
    width: f64,
}

#[derive(Deserialize)]
struct Nwell {
    bottom: f64,
    top: f64,
    side_overhang: f64,
}

#[derive(Deserialize)]
struct Psd {
    pmos_bottom: f64,
    pmos_top: f64,
    tap_bottom: f64,
    tap_top: f64,
    side_overhang: f64,
}

#[derive(Deserialize)]
struct Tap {
    vss_bottom: f64,
    vss_top: f64,
    vdd_bottom: f64,
    vdd_top: f64,
    side_inset: f64,
    contact_size: f64,
    contact_pitch: f64,
    contact_first: f64,
}

#[derive(Deserialize)]
struct Tracks {
    metal1_direction: String,
    metal1_pitch: f64,
    metal1_offset: f64,
    metal2_direction: String,
    metal2_pitch: f64,
    metal2_offset: f64,
}

/// Template values in nm.
#[derive(Clone, Debug)]
pub struct Template {
    pub kit: String,
    pub site: String,
    pub site_width: i64,
    pub height: i64,
    pub rail_width: i64,
    pub nwell_bottom: i64,
    pub nwell_top: i64,
    pub nwell_overhang: i64,
    pub psd_pmos_bottom: i64,
    pub psd_pmos_top: i64,
    pub psd_tap_bottom: i64,
    pub psd_tap_top: i64,
    pub psd_overhang: i64,
    pub tap_vss: (i64, i64),
    pub tap_vdd: (i64, i64),
    pub tap_inset: i64,
    pub tap_contact: i64,
    pub tap_pitch: i64,
    pub tap_first: i64,
    pub metal1_pitch: i64,
    pub metal1_offset: i64,
    pub metal2_pitch: i64,
    pub metal2_offset: i64,
}

pub fn load(path: &Path) -> Result<Template, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    let file: File = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    if file.tracks.metal1_direction != "HORIZONTAL" || file.tracks.metal2_direction != "VERTICAL" {
        return Err(format!("{}: the model needs horizontal Metal1 and vertical Metal2 tracks", path.display()));
    }
    Ok(Template {
        kit: file.source.kit,
        site: file.row.site,
        site_width: nm(file.row.site_width),
        height: nm(file.row.height),
        rail_width: nm(file.rails.width),
        nwell_bottom: nm(file.nwell.bottom),
        nwell_top: nm(file.nwell.top),
        nwell_overhang: nm(file.nwell.side_overhang),
        psd_pmos_bottom: nm(file.psd.pmos_bottom),
        psd_pmos_top: nm(file.psd.pmos_top),
        psd_tap_bottom: nm(file.psd.tap_bottom),
        psd_tap_top: nm(file.psd.tap_top),
        psd_overhang: nm(file.psd.side_overhang),
        tap_vss: (nm(file.tap.vss_bottom), nm(file.tap.vss_top)),
        tap_vdd: (nm(file.tap.vdd_bottom), nm(file.tap.vdd_top)),
        tap_inset: nm(file.tap.side_inset),
        tap_contact: nm(file.tap.contact_size),
        tap_pitch: nm(file.tap.contact_pitch),
        tap_first: nm(file.tap.contact_first),
        metal1_pitch: nm(file.tracks.metal1_pitch),
        metal1_offset: nm(file.tracks.metal1_offset),
        metal2_pitch: nm(file.tracks.metal2_pitch),
        metal2_offset: nm(file.tracks.metal2_offset),
    })
}
