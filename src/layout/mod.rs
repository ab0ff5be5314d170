// ------------------------------------------------------------------------------
// layout/mod.rs : layout cells, GDS writer and reader
// ------------------------------------------------------------------------------

pub mod connect;
pub mod lef;

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::{bbox, Point, Rect};
use crate::kit::{Kit, Layer};

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port label: a pin rectangle and its text on one conductor layer.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A net name on a conductor that is not a port: text alone, no pin shape.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub net: String,
    pub layer: Layer,
    pub at: Point,
}

/// A flat layout cell.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    /// Labels a port on a conductor. The pin rectangle must lie on drawn metal.
    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        assert!(layer.is_conductor(), "pin {} on non-conductor {}", net, layer);
        self.pins.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    /// Names an inner net on a conductor without making it a port.
    pub fn label(&mut self, net: &str, layer: Layer, at: Point) {
        assert!(layer.is_conductor(), "label {} on non-conductor {}", net, layer);
        self.labels.push(Label {
            net: net.to_string(),
            layer,
            at,
        });
    }

    pub fn merge(&mut self, other: &Cell, dx: i64, dy: i64) {
        for s in &other.shapes {
            self.add(s.layer, s.rect.shift(dx, dy));
        }
        for p in &other.pins {
            self.pins.push(Pin {
                net: p.net.clone(),
                layer: p.layer,
                rect: p.rect.shift(dx, dy),
            });
        }
        for l in &other.labels {
            self.label(&l.net, l.layer, Point::new(l.at.x + dx, l.at.y + dy));
        }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Bounding box of every drawn shape but the boundary layer.
    pub fn extent(&self) -> Option<Rect> {
        bbox(self.shapes.iter().filter(|s| s.layer != Layer::Boundary).map(|s| &s.rect))
    }

    pub fn area_um2(&self) -> f64 {
        self.extent().map(|r| r.area() as f64 * 1e-6).unwrap_or(0.0)
    }

    pub fn off_grid(&self) -> Option<&Shape> {
        self.shapes.iter().find(|s| !s.rect.on_grid())
    }

    // ------------------------------------------------------------------------------
    // GDS
    // ------------------------------------------------------------------------------

    pub fn to_gds_struct(&self, kit: &Kit) -> GdsStruct {
        let mut gs = GdsStruct::new(self.name.clone());
        let mut sorted = self.shapes.clone();
        sorted.sort_by_key(|s| (s.layer, s.rect.y0, s.rect.x0, s.rect.y1, s.rect.x1));
        sorted.dedup();
        for s in &sorted {
            let g = (kit.gds)(s.layer);
            gs.elems.push(boundary(g.layer, g.drawing, &s.rect));
        }
        for p in &self.pins {
            let g = (kit.gds)(p.layer);
            let pin_dt = g.pin.expect("pin purpose");
            let label_dt = g.label.expect("label purpose");
            gs.elems.push(boundary(g.layer, pin_dt, &p.rect));
            let c = p.rect.centre();
            for dt in [label_dt, pin_dt] {
                gs.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: p.net.clone(),
                    layer: g.layer,
                    texttype: dt,
                    xy: GdsPoint::new(c.x as i32, c.y as i32),
                    ..Default::default()
                }));
            }
        }
        for l in &self.labels {
            let g = (kit.gds)(l.layer);
            gs.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: l.net.clone(),
                layer: g.layer,
                texttype: g.label.expect("label purpose"),
                xy: GdsPoint::new(l.at.x as i32, l.at.y as i32),
                ..Default::default()
            }));
        }
        gs
    }

    pub fn write_gds(&self, kit: &Kit, path: &Path) -> Result<(), String> {
        let mut lib = GdsLibrary::new(self.name.clone());
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs.push(self.to_gds_struct(kit));
        lib.save(path)
            .map_err(|e| format!("cannot write {}: {:?}", path.display(), e))
    }
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![
            GdsPoint::new(r.x0 as i32, r.y0 as i32),
            GdsPoint::new(r.x1 as i32, r.y0 as i32),
            GdsPoint::new(r.x1 as i32, r.y1 as i32),
            GdsPoint::new(r.x0 as i32, r.y1 as i32),
            GdsPoint::new(r.x0 as i32, r.y0 as i32),
        ],
        ..Default::default()
    })
}

/// Shapes and labels read back from a GDS file, flattened to one cell.
#[derive(Debug, Default)]
pub struct ReadCell {
    pub name: String,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<(String, Layer, Point)>,
}

impl ReadCell {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

/// Reads one cell of a GDS file. Only rectangles of the known drawing layers are
/// taken; a polygon that is not a rectangle, a reference or an array is refused,
/// because the checks that use this reader would otherwise judge a partial cell.
pub fn read_gds(kit: &Kit, path: &Path, cell: Option<&str>) -> Result<ReadCell, String> {
    if !path.exists() {
        return Err(format!("{}: no such file", path.display()));
    }
    let lib = GdsLibrary::load(path)
        .map_err(|e| format!("{}: not a readable GDS file ({:?})", path.display(), e))?;
    let units = lib.units.db_unit();
    if (units - 1e-9).abs() > 1e-15 {
        return Err(format!(
            "{}: database unit {} m, expected 1 nm",
            path.display(),
            units
        ));
    }
    let gs = match cell {
        Some(name) => lib
            .structs
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| format!("{}: no cell named {}", path.display(), name))?,
        None => {
            if lib.structs.len() != 1 {
                return Err(format!(
                    "{}: {} cells, name the one to check",
                    path.display(),
                    lib.structs.len()
                ));
            }
            &lib.structs[0]
        }
    };
    let mut out = ReadCell {
        name: gs.name.clone(),
        ..Default::default()
    };
    for elem in &gs.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let Some(layer) = kit.layer_of(b.layer, b.datatype) else {
                    continue;
                };
                let rect = rect_of(&b.xy).ok_or_else(|| {
                    format!(
                        "{}: cell {} has a {} polygon that is not a rectangle",
                        path.display(),
                        gs.name,
                        layer
                    )
                })?;
                out.shapes.entry(layer).or_default().push(rect);
            }
            GdsElement::GdsTextElem(t) => {
                if let Some(layer) = kit.label_layer_of(t.layer, t.texttype) {
                    out.labels
                        .push((t.string.clone(), layer, Point::new(t.xy.x as i64, t.xy.y as i64)));
                }
            }
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                return Err(format!(
                    "{}: cell {} holds instances; only flat cells are read",
                    path.display(),
                    gs.name
                ));
            }
            GdsElement::GdsPath(p) => {
                if kit.layer_of(p.layer, p.datatype).is_some() {
                    return Err(format!(
                        "{}: cell {} holds a path on a drawn layer; only rectangles are read",
                        path.display(),
                        gs.name
                    ));
                }
            }
            _ => {}
        }
    }
    Ok(out)
}

fn rect_of(points: &[GdsPoint]) -> Option<Rect> {
    let mut pts: Vec<(i64, i64)> = points.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if pts.len() == 5 && pts[0] == pts[4] {
        pts.pop();
    }
    if pts.len() != 4 {
        return None;
    }
    let xs: Vec<i64> = pts.iter().map(|p| p.0).collect();
    let ys: Vec<i64> = pts.iter().map(|p| p.1).collect();
    let (x0, x1) = (*xs.iter().min()?, *xs.iter().max()?);
    let (y0, y1) = (*ys.iter().min()?, *ys.iter().max()?);
    if x0 == x1 || y0 == y1 {
        return None;
    }
    for i in 0..4 {
        let (a, b) = (pts[i], pts[(i + 1) % 4]);
        if a.0 != b.0 && a.1 != b.1 {
            return None;
        }
        if !(a.0 == x0 || a.0 == x1) || !(a.1 == y0 || a.1 == y1) {
            return None;
        }
    }
    Some(Rect::new(x0, y0, x1, y1))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    #[test]
    fn gds_round_trip() {
        let kit = kit::by_name("sky130A").unwrap();
        let mut cell = Cell::new("rt");
        cell.add(Layer::Met2, Rect::new(0, 0, 1000, 140));
        cell.pin("A", Layer::Met2, Rect::new(0, 0, 140, 140));
        let dir = std::env::temp_dir().join(format!("libcage_rt_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("rt.gds");
        cell.write_gds(&kit, &path).unwrap();
        let back = read_gds(&kit, &path, Some("rt")).unwrap();
        assert_eq!(back.on(Layer::Met2), &[Rect::new(0, 0, 1000, 140)]);
        assert!(back.labels.iter().any(|(n, l, _)| n == "A" && *l == Layer::Met2));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn non_rectangle_is_refused() {
        let pts = GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (5, 15), (0, 10), (0, 0)]);
        assert!(rect_of(&pts).is_none());
        let square = GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)]);
        assert_eq!(rect_of(&square), Some(Rect::new(0, 0, 10, 10)));
    }
}
