// ------------------------------------------------------------------------------
// kit/sky130a.rs : sky130A layer map, design rules, extraction rules
// ------------------------------------------------------------------------------
//
// Rule names follow the SkyWater periphery rules as the kit's Magic tech file
// (libs.tech/magic/sky130A.tech, drc section) quotes them. Values are in nm.

use super::{GdsLayer, Kit, Layer};
use crate::geom::Nm;

pub fn gds(layer: Layer) -> GdsLayer {
    let (number, drawing, pin, label) = match layer {
        Layer::Nwell => (64, 20, Some(16), Some(5)),
        Layer::Diff => (65, 20, None, None),
        Layer::Tap => (65, 44, None, None),
        Layer::Poly => (66, 20, Some(16), Some(5)),
        Layer::Licon => (66, 44, None, None),
        Layer::Li1 => (67, 20, Some(16), Some(5)),
        Layer::Mcon => (67, 44, None, None),
        Layer::Met1 => (68, 20, Some(16), Some(5)),
        Layer::Via1 => (68, 44, None, None),
        Layer::Met2 => (69, 20, Some(16), Some(5)),
        Layer::Via2 => (69, 44, None, None),
        Layer::Met3 => (70, 20, Some(16), Some(5)),
        Layer::Nsdm => (93, 44, None, None),
        Layer::Psdm => (94, 20, None, None),
        Layer::Hvi => (75, 20, None, None),
        Layer::Hvntm => (125, 20, None, None),
        Layer::Npc => (95, 20, None, None),
        Layer::Lvtn => (125, 44, None, None),
        Layer::Hvtp => (78, 44, None, None),
        Layer::Boundary => (235, 4, None, None),
    };
    GdsLayer {
        layer: number,
        drawing,
        pin,
        label,
    }
}

/// One design rule value with its name in the kit's rule set.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub value: Nm,
}

const fn rule(name: &'static str, value: Nm) -> Rule {
    Rule { name, value }
}

// ------------------------------------------------------------------------------
// Design rules
// ------------------------------------------------------------------------------

#[derive(Debug)]
pub struct Rules {
    pub diff_width_mv: Rule,
    pub diff_space_mv: Rule,
    pub diff_tap_space_mv: Rule,
    pub ndiff_ptap_space_mv: Rule,
    pub tap_width: Rule,
    pub poly_width: Rule,
    pub poly_space: Rule,
    pub poly_length_mv: Rule,
    pub poly_endcap: Rule,
    pub poly_diff_space: Rule,
    pub licon_size: Rule,
    pub licon_space: Rule,
    pub licon_diff_enclosure: Rule,
    pub licon_diff_enclosure_end: Rule,
    pub licon_tap_enclosure_end: Rule,
    pub licon_poly_enclosure: Rule,
    pub licon_poly_enclosure_end: Rule,
    pub licon_gate_space: Rule,
    pub polycon_diff_space: Rule,
    pub npc_polycon_enclosure: Rule,
    pub npc_width: Rule,
    pub npc_diff_licon_space: Rule,
    pub li_width: Rule,
    pub li_space: Rule,
    pub li_licon_enclosure_end: Rule,
    pub li_min_area_nm2: i128,
    pub mcon_size: Rule,
    pub mcon_space: Rule,
    pub met1_width: Rule,
    pub met1_space: Rule,
    pub met1_wide_space: Rule,
    pub met1_mcon_enclosure: Rule,
    pub met1_mcon_enclosure_end: Rule,
    pub met1_min_area_nm2: i128,
    pub via1_size: Rule,
    pub via1_space: Rule,
    pub met1_via1_enclosure: Rule,
    pub met1_via1_enclosure_end: Rule,
    pub met2_width: Rule,
    pub met2_space: Rule,
    pub met2_wide_space: Rule,
    pub met2_via1_enclosure: Rule,
    pub met2_via1_enclosure_end: Rule,
    pub met2_min_area_nm2: i128,
    pub via2_size: Rule,
    pub via2_space: Rule,
    pub met2_via2_enclosure: Rule,
    pub met2_via2_enclosure_end: Rule,
    pub met3_width: Rule,
    pub met3_space: Rule,
    pub met3_wide_space: Rule,
    pub met3_via2_enclosure: Rule,
    pub met3_min_area_nm2: i128,
    pub wide_metal: Rule,
    pub implant_diff_enclosure: Rule,
    pub implant_width: Rule,
    pub implant_space: Rule,
    pub hvi_diff_enclosure: Rule,
    pub hvi_width: Rule,
    pub hvi_space: Rule,
    pub hvntm_diff_enclosure: Rule,
    pub hvntm_width: Rule,
    pub hvntm_space: Rule,
    pub hvntm_ptap_space: Rule,
}

pub static RULES: Rules = Rules {
    diff_width_mv: rule("diff/tap.14", 290),
    diff_space_mv: rule("diff/tap.15a", 300),
    diff_tap_space_mv: rule("diff/tap.3", 270),
    ndiff_ptap_space_mv: rule("diff/tap.15b", 370),
    tap_width: rule("diff/tap.1", 150),
    poly_width: rule("poly.1a", 150),
    poly_space: rule("poly.2", 210),
    poly_length_mv: rule("poly.13", 500),
    poly_endcap: rule("poly.8", 130),
    poly_diff_space: rule("poly.4", 75),
    licon_size: rule("licon.1", 170),
    licon_space: rule("licon.2", 170),
    licon_diff_enclosure: rule("licon.5a", 40),
    licon_diff_enclosure_end: rule("licon.5c", 60),
    licon_tap_enclosure_end: rule("licon.7", 120),
    licon_poly_enclosure: rule("licon.8", 50),
    licon_poly_enclosure_end: rule("licon.8a", 80),
    licon_gate_space: rule("licon.11", 55),
    polycon_diff_space: rule("licon.14", 190),
    npc_polycon_enclosure: rule("licon.15", 100),
    npc_width: rule("npc.1", 270),
    npc_diff_licon_space: rule("licon.4", 90),
    li_width: rule("li.1", 170),
    li_space: rule("li.3", 170),
    li_licon_enclosure_end: rule("li.5", 80),
    li_min_area_nm2: 56_100,
    mcon_size: rule("ct.1", 170),
    mcon_space: rule("ct.2", 190),
    met1_width: rule("m1.1", 140),
    met1_space: rule("m1.2", 140),
    met1_wide_space: rule("m1.3b", 280),
    met1_mcon_enclosure: rule("m1.4", 30),
    met1_mcon_enclosure_end: rule("m1.5", 60),
    met1_min_area_nm2: 83_000,
    via1_size: rule("via.1a", 150),
    via1_space: rule("via.2", 170),
    met1_via1_enclosure: rule("via.4a", 55),
    met1_via1_enclosure_end: rule("via.5a", 85),
    met2_width: rule("m2.1", 140),
    met2_space: rule("m2.2", 140),
    met2_wide_space: rule("m2.3b", 280),
    met2_via1_enclosure: rule("m2.4", 55),
    met2_via1_enclosure_end: rule("m2.5", 85),
    met2_min_area_nm2: 67_600,
    via2_size: rule("via2.1a", 200),
    via2_space: rule("via2.2", 200),
    met2_via2_enclosure: rule("via2.4", 40),
    met2_via2_enclosure_end: rule("via2.4a", 85),
    met3_width: rule("m3.1", 300),
    met3_space: rule("m3.2", 300),
    met3_wide_space: rule("m3.3d", 400),
    met3_via2_enclosure: rule("m3.4", 65),
    met3_min_area_nm2: 240_000,
    wide_metal: rule("m1.3b, m2.3b, m3.3d wide-metal width", 3000),
    implant_diff_enclosure: rule("nsd.5a, psd.5a", 125),
    implant_width: rule("nsd.1, psd.1", 380),
    implant_space: rule("nsd.2, psd.2", 380),
    hvi_diff_enclosure: rule("hvi.4", 180),
    hvi_width: rule("hvi.1", 600),
    hvi_space: rule("hvi.2a", 700),
    hvntm_diff_enclosure: rule("hvntm.3", 185),
    hvntm_width: rule("hvntm.1", 700),
    hvntm_space: rule("hvntm.2", 700),
    hvntm_ptap_space: rule("hvntm.4", 0),
};

// ------------------------------------------------------------------------------
// Extraction rules
// ------------------------------------------------------------------------------

/// Sidewall coupling between facing edges on one layer: k / (s + offset) aF/um.
#[derive(Clone, Copy, Debug)]
pub struct Sidewall {
    pub k_af_per_um: f64,
    pub offset_um: f64,
    pub source: &'static str,
}

/// Parallel-plate and fringe coupling of a layer pair.
#[derive(Clone, Copy, Debug)]
pub struct Plate {
    pub area_af_per_um2: f64,
    pub fringe_up_af_per_um: f64,
    pub fringe_down_af_per_um: f64,
    pub source: &'static str,
}

/// Capacitance of a layer to the substrate where no conductor lies under it:
/// per unit area and per unit length of its edges.
#[derive(Clone, Copy, Debug)]
pub struct Ground {
    pub area_af_per_um2: f64,
    pub perimeter_af_per_um: f64,
    pub source: &'static str,
}

#[derive(Debug)]
pub struct CapRules {
    pub met1: Sidewall,
    pub met2: Sidewall,
    pub met3: Sidewall,
    /// met2 over met1 (fringe_up: met1 edge to met2 above; fringe_down: met2 edge to met1 below)
    pub met2_met1: Plate,
    pub met3_met2: Plate,
    pub met3_met1: Plate,
    /// Vertical gap between a layer's top and the next layer's bottom, in um.
    pub gap_met1_met2_um: f64,
    pub gap_met2_met3_um: f64,
    pub thick_met1_um: f64,
    pub thick_met2_um: f64,
    pub thick_met3_um: f64,
    /// Poly, li1 and met1 to met3 to the substrate.
    pub ground: [Ground; 5],
}

pub static CAPS: CapRules = CapRules {
    met1: Sidewall {
        k_af_per_um: 44.0,
        offset_um: 0.25,
        source: "sky130A.tech extract, nominal: defaultsidewall allm1 metal1 44 0.25",
    },
    met2: Sidewall {
        k_af_per_um: 50.0,
        offset_um: 0.3,
        source: "sky130A.tech extract, nominal: defaultsidewall allm2 metal2 50 0.3",
    },
    met3: Sidewall {
        k_af_per_um: 74.0,
        offset_um: 0.40,
        source: "sky130A.tech extract, nominal: defaultsidewall allm3 metal3 74.0 0.40",
    },
    met2_met1: Plate {
        area_af_per_um2: 133.86,
        fringe_up_af_per_um: 48.19,
        fringe_down_af_per_um: 67.05,
        source: "sky130A.tech extract, nominal: defaultoverlap allm2 metal2 allm1 metal1 133.86, \
                 defaultsideoverlap 67.05 and 48.19",
    },
    met3_met2: Plate {
        area_af_per_um2: 86.19,
        fringe_up_af_per_um: 44.43,
        fringe_down_af_per_um: 69.85,
        source: "sky130A.tech extract, nominal: defaultoverlap allm3 metal3 allm2 metal2 86.19, \
                 defaultsideoverlap 69.85 and 44.43",
    },
    met3_met1: Plate {
        area_af_per_um2: 34.54,
        fringe_up_af_per_um: 26.68,
        fringe_down_af_per_um: 54.81,
        source: "sky130A.tech extract, nominal: defaultoverlap allm3 metal3 allm1 metal1 34.54, \
                 defaultsideoverlap 54.81 and 26.68",
    },
    gap_met1_met2_um: 0.27,
    gap_met2_met3_um: 0.42,
    thick_met1_um: 0.36,
    thick_met2_um: 0.36,
    thick_met3_um: 0.845,
    ground: [
        Ground {
            area_af_per_um2: 106.13,
            perimeter_af_per_um: 55.27,
            source: "sky130A.tech extract, nominal: defaultareacap *poly active 106.13, defaultperimeter 55.27",
        },
        Ground {
            area_af_per_um2: 36.99,
            perimeter_af_per_um: 40.70,
            source: "sky130A.tech extract, nominal: defaultareacap allli locali 36.99, defaultperimeter 40.70",
        },
        Ground {
            area_af_per_um2: 25.78,
            perimeter_af_per_um: 40.57,
            source: "sky130A.tech extract, nominal: defaultareacap allm1 metal1 25.78, defaultperimeter 40.57",
        },
        Ground {
            area_af_per_um2: 17.5,
            perimeter_af_per_um: 37.76,
            source: "sky130A.tech extract, nominal: defaultareacap allm2 metal2 17.5, defaultperimeter 37.76",
        },
        Ground {
            area_af_per_um2: 12.37,
            perimeter_af_per_um: 40.99,
            source: "sky130A.tech extract, nominal: defaultareacap allm3 metal3 12.37, defaultperimeter 40.99",
        },
    ],
};

pub fn kit() -> Kit {
    Kit {
        name: "sky130A",
        gds,
        rules: &RULES,
        caps: &CAPS,
    }
}
