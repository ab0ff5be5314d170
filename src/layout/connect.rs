// ------------------------------------------------------------------------------
// layout/connect.rs : nets of a drawn cell, traced through its cuts
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::Cell;
use crate::geom::{Point, Rect};
use crate::kit::Layer;

/// Layers that carry a net from shape to shape.
pub const WIRING: [Layer; 5] = [Layer::Poly, Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3];

/// Cuts and the two layers that each joins where it lies on both. A contact
/// on diffusion joins nothing here: diffusion is left out, because a
/// channel does not join its source to its drain.
const CUTS: [(Layer, Layer, Layer); 4] = [
    (Layer::Licon, Layer::Poly, Layer::Li1),
    (Layer::Mcon, Layer::Li1, Layer::Met1),
    (Layer::Via1, Layer::Met1, Layer::Met2),
    (Layer::Via2, Layer::Met2, Layer::Met3),
];

/// The wiring and cut shapes of a cell, each with the index of its net.
#[derive(Clone, Debug)]
pub struct Traced {
    pub shapes: Vec<(Layer, Rect)>,
    pub net: Vec<usize>,
    /// Names that the cell's pins and labels give, by net index.
    pub names: BTreeMap<usize, String>,
}

impl Traced {
    /// The index of the net that carries `name`.
    pub fn find(&self, name: &str) -> Option<usize> {
        self.names.iter().find(|(_, n)| n.as_str() == name).map(|(k, _)| *k)
    }

    pub fn name(&self, net: usize) -> Option<&str> {
        self.names.get(&net).map(|n| n.as_str())
    }

    pub fn of(&self, net: usize) -> impl Iterator<Item = &(Layer, Rect)> {
        self.shapes.iter().zip(&self.net).filter(move |(_, n)| **n == net).map(|(s, _)| s)
    }
}

/// Shapes that share area, or an edge of some length.
fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

fn root(parent: &mut [usize], mut k: usize) -> usize {
    while parent[k] != k {
        parent[k] = parent[parent[k]];
        k = parent[k];
    }
    k
}

/// Traces the nets of a cell and names them after its pins and labels. A
/// net that two names reach is a short, and refused.
pub fn trace(cell: &Cell) -> Result<Traced, String> {
    let cut_of = |layer: Layer| CUTS.iter().find(|c| c.0 == layer);
    let shapes: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|s| WIRING.contains(&s.layer) || cut_of(s.layer).is_some())
        .map(|s| (s.layer, s.rect))
        .collect();

    // Sweep along x: each shape meets only those that start before it ends
    let mut order: Vec<usize> = (0..shapes.len()).collect();
    order.sort_by_key(|&k| shapes[k].1.x0);
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    for (i, &a) in order.iter().enumerate() {
        let (la, ra) = shapes[a];
        for &b in &order[i + 1..] {
            let (lb, rb) = shapes[b];
            if rb.x0 > ra.x1 {
                break;
            }
            let same = la == lb && WIRING.contains(&la) && joined(&ra, &rb);
            let through = |cut: Layer, other: Layer, cut_rect: &Rect, other_rect: &Rect| {
                cut_of(cut).is_some_and(|c| c.1 == other || c.2 == other) && cut_rect.overlaps(other_rect)
            };
            if same || through(la, lb, &ra, &rb) || through(lb, la, &rb, &ra) {
                let (x, y) = (root(&mut parent, a), root(&mut parent, b));
                parent[x] = y;
            }
        }
    }
    let net: Vec<usize> = (0..shapes.len()).map(|k| root(&mut parent, k)).collect();

    // Names from pins and labels, on the shape under each
    let mut names: BTreeMap<usize, String> = BTreeMap::new();
    let texts = cell
        .pins
        .iter()
        .map(|p| (p.net.as_str(), p.layer, p.rect.centre()))
        .chain(cell.labels.iter().map(|l| (l.net.as_str(), l.layer, l.at)));
    for (name, layer, at) in texts {
        let under = shapes
            .iter()
            .position(|(l, r)| *l == layer && r.contains_point(at))
            .ok_or_else(|| format!("{}: {} at ({}, {}) lies on no {} shape", cell.name, name, at.x, at.y, layer))?;
        let k = net[under];
        match names.get(&k) {
            Some(other) if other != name => {
                return Err(format!("{}: {} and {} are shorted at ({}, {}) on {}", cell.name, other, name, at.x, at.y, layer))
            }
            _ => {
                names.insert(k, name.to_string());
            }
        }
    }
    Ok(Traced { shapes, net, names })
}

/// Whether every pin and label of `name` lies on one net.
pub fn whole(cell: &Cell, traced: &Traced, name: &str) -> bool {
    let at: Vec<(Layer, Point)> = cell
        .pins
        .iter()
        .filter(|p| p.net == name)
        .map(|p| (p.layer, p.rect.centre()))
        .chain(cell.labels.iter().filter(|l| l.net == name).map(|l| (l.layer, l.at)))
        .collect();
    let nets: Vec<usize> = at
        .iter()
        .filter_map(|(layer, p)| traced.shapes.iter().position(|(l, r)| l == layer && r.contains_point(*p)))
        .map(|k| traced.net[k])
        .collect();
    !nets.is_empty() && nets.len() == at.len() && nets.iter().all(|n| *n == nets[0])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell() -> Cell {
        let mut c = Cell::new("t");
        c.add(Layer::Met1, Rect::new(0, 0, 1000, 140));
        c.add(Layer::Via1, Rect::new(800, 0, 950, 140));
        c.add(Layer::Met2, Rect::new(800, 0, 940, 2000));
        c.add(Layer::Met2, Rect::new(800, 2000, 2000, 2140));
        c.add(Layer::Met2, Rect::new(2000, 2300, 2140, 3000));
        c.add(Layer::Poly, Rect::new(0, 500, 150, 1500));
        c.pin("A", Layer::Met1, Rect::new(0, 0, 140, 140));
        c.label("B", Layer::Met2, Point::new(2070, 2500));
        c
    }

    #[test]
    fn nets_through_cuts_and_abutment() {
        let c = cell();
        let t = trace(&c).unwrap();
        let a = t.find("A").unwrap();
        assert_eq!(t.of(a).filter(|(l, _)| *l == Layer::Met2).count(), 2);
        assert!(t.of(a).any(|(l, _)| *l == Layer::Via1));
        assert!(t.of(a).all(|(l, _)| *l != Layer::Poly));
        assert_ne!(t.find("B"), Some(a));
        assert!(whole(&c, &t, "A"));
    }

    #[test]
    fn a_short_and_an_open_are_found() {
        let mut c = cell();
        c.add(Layer::Met2, Rect::new(1900, 2100, 2140, 2300));
        assert!(trace(&c).unwrap_err().contains("shorted"));

        let mut c = cell();
        c.label("A", Layer::Met2, Point::new(2070, 2900));
        let err = trace(&c).unwrap_err();
        assert!(err.contains("B and A") || err.contains("A and B"), "{}", err);

        let mut c = cell();
        c.add(Layer::Met3, Rect::new(0, 500, 300, 1500));
        c.add(Layer::Met3, Rect::new(3000, 0, 3300, 500));
        c.label("P", Layer::Met3, Point::new(150, 700));
        c.label("P", Layer::Met3, Point::new(3150, 200));
        let t = trace(&c).unwrap();
        assert!(!whole(&c, &t, "P"));
        assert!(trace(&Cell { labels: vec![], ..c.clone() }).is_ok());
        let mut off = cell();
        off.label("Q", Layer::Met3, Point::new(0, 0));
        assert!(trace(&off).unwrap_err().contains("lies on no"));
    }

    #[test]
    fn corners_do_not_join() {
        assert!(!joined(&Rect::new(0, 0, 10, 10), &Rect::new(10, 10, 20, 20)));
        assert!(joined(&Rect::new(0, 0, 10, 10), &Rect::new(10, 5, 20, 20)));
        assert!(!joined(&Rect::new(0, 0, 10, 10), &Rect::new(11, 0, 20, 10)));
    }
}
