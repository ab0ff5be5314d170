// ------------------------------------------------------------------------------
// layout/lef.rs : LEF abstract of a layout cell
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint,
    LefPort, LefShape,
};

use super::Cell;
use crate::geom::{Nm, Rect};
use crate::kit::Layer;

const METALS: [Layer; 4] = [Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3];

fn um(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Li1 => "li1",
        Layer::Met1 => "met1",
        Layer::Met2 => "met2",
        Layer::Met3 => "met3",
        other => other.name(),
    }
}

/// A block abstract: the cell's extent, every port's pin shapes, and an
/// obstruction over the whole extent on li1 to met3. Nothing may be routed
/// over a cage or an FG exit, and the whole extent covers both in every cell.
pub fn abstract_of(cell: &Cell) -> Result<LefMacro, String> {
    let extent = cell.extent().ok_or_else(|| format!("{}: an empty cell has no abstract", cell.name))?;
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(-extent.x0), um(-extent.y0)));
    m.size = Some((um(extent.width()), um(extent.height())));

    let mut pins: BTreeMap<&str, Vec<(Layer, Rect)>> = BTreeMap::new();
    for p in &cell.pins {
        pins.entry(p.net.as_str()).or_default().push((p.layer, p.rect));
    }
    for (net, shapes) in pins {
        let mut pin = LefPin::default();
        pin.name = net.to_string();
        pin.direction = Some(LefPinDirection::Inout);
        let mut port = LefPort::default();
        for (layer, r) in shapes {
            let mut g = LefLayerGeometries::default();
            g.layer_name = layer_name(layer).to_string();
            g.geometries.push(rect(&r));
            port.layers.push(g);
        }
        pin.ports.push(port);
        m.pins.push(pin);
    }

    for layer in METALS {
        let mut g = LefLayerGeometries::default();
        g.layer_name = layer_name(layer).to_string();
        g.geometries.push(rect(&extent));
        m.obs.push(g);
    }
    Ok(m)
}

pub fn write_lef(cell: &Cell, path: &Path) -> Result<(), String> {
    let mut lib = LefLibrary::new();
    lib.macros.push(abstract_of(cell)?);
    lib.save(path).map_err(|e| format!("cannot write {}: {:?}", path.display(), e))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn abstract_holds_pins_and_obstructions() {
        let mut c = Cell::new("box");
        c.add(Layer::Met1, Rect::new(-500, 0, 1000, 1000));
        c.add(Layer::Met2, Rect::new(0, 0, 200, 200));
        c.pin("A", Layer::Met1, Rect::new(0, 0, 200, 200));
        let m = abstract_of(&c).unwrap();
        assert_eq!(m.pins.len(), 1);
        assert_eq!(m.obs.len(), 4);
        let whole = rect(&Rect::new(-500, 0, 1000, 1000));
        for (g, layer) in m.obs.iter().zip(["li1", "met1", "met2", "met3"]) {
            assert_eq!(g.layer_name, layer);
            assert_eq!(g.geometries, vec![whole.clone()]);
        }
        assert_eq!(m.size, Some((LefDecimal::new(1500, 3), LefDecimal::new(1000, 3))));
        assert_eq!(m.origin, Some(LefPoint::new(LefDecimal::new(500, 3), LefDecimal::new(0, 3))));
        let mut lib = LefLibrary::new();
        lib.macros.push(m);
        let text = lib.to_string().unwrap();
        assert!(text.contains("MACRO box"));
        assert!(abstract_of(&Cell::new("empty")).is_err());
    }
}
