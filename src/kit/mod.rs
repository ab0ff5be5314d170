// ------------------------------------------------------------------------------
// kit/mod.rs : process kits known to the generator
// ------------------------------------------------------------------------------

pub mod sky130a;

use std::fmt;

/// Drawn layers used by the generator.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Nsdm,
    Psdm,
    Hvi,
    Hvntm,
    Npc,
    Lvtn,
    Hvtp,
    Boundary,
}

impl Layer {
    pub const ALL: [Layer; 20] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Hvi,
        Layer::Hvntm,
        Layer::Npc,
        Layer::Lvtn,
        Layer::Hvtp,
        Layer::Boundary,
    ];

    /// Routing layers that can carry a port label.
    pub fn is_conductor(self) -> bool {
        matches!(self, Layer::Li1 | Layer::Met1 | Layer::Met2 | Layer::Met3)
    }

    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon1",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via1 => "via",
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvi => "hvi",
            Layer::Hvntm => "hvntm",
            Layer::Npc => "npc",
            Layer::Lvtn => "lvtn",
            Layer::Hvtp => "hvtp",
            Layer::Boundary => "prBoundary",
        }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// GDS layer and datatype numbers of one layer, with pin and label purposes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GdsLayer {
    pub layer: i16,
    pub drawing: i16,
    pub pin: Option<i16>,
    pub label: Option<i16>,
}

/// A process kit: layer map, rules and extraction constants.
#[derive(Debug)]
pub struct Kit {
    pub name: &'static str,
    pub gds: fn(Layer) -> GdsLayer,
    pub rules: &'static sky130a::Rules,
    pub caps: &'static sky130a::CapRules,
}

impl Kit {
    pub fn layer_of(&self, layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL
            .iter()
            .copied()
            .find(|l| {
                let g = (self.gds)(*l);
                g.layer == layer && g.drawing == datatype
            })
    }

    pub fn label_layer_of(&self, layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| {
            let g = (self.gds)(*l);
            g.layer == layer && (g.pin == Some(datatype) || g.label == Some(datatype))
        })
    }
}

pub const KNOWN: [&str; 1] = ["sky130A"];

/// Looks a kit up by name. The error lists the known kits.
pub fn by_name(name: &str) -> Result<Kit, String> {
    match name {
        "sky130A" => Ok(sky130a::kit()),
        other => Err(format!(
            "unknown kit '{}': known kits are {}",
            other,
            KNOWN.join(", ")
        )),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_lists_known_ones() {
        let err = by_name("nokit").unwrap_err();
        assert!(err.contains("nokit"));
        assert!(err.contains("sky130A"));
    }

    #[test]
    fn layer_map_round_trips() {
        let kit = by_name("sky130A").unwrap();
        for layer in Layer::ALL {
            let g = (kit.gds)(layer);
            assert_eq!(kit.layer_of(g.layer, g.drawing), Some(layer));
        }
    }
}
