// ------------------------------------------------------------------------------
// ficc/model.rs : capacitance predicted from Magic's sky130A extraction rules
// ------------------------------------------------------------------------------
//
// The model reads the drawn rectangles with their nets and sums the three terms
// that Magic's extractor uses: sidewall coupling between facing edges on one
// layer, parallel-plate overlap between layers with nothing drawn between, and
// fringe from an edge to a plate below or above it.

use crate::geom::{to_um, Nm, Rect};
use crate::kit::sky130a::CapRules;
use crate::kit::Layer;

/// Net classes the model tells apart.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Net {
    Fg,
    Cg,
    Agg,
    /// A bitline, whose whole capacitance `total` predicts.
    Bitline,
    Other,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tagged {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Net,
}

/// The terms of one predicted coupling, in fF.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct CapTerms {
    pub sidewall: f64,
    pub plate: f64,
    pub fringe: f64,
}

impl CapTerms {
    pub fn total(&self) -> f64 {
        self.sidewall + self.plate + self.fringe
    }
}

/// Furthest lateral distance at which the model counts a sidewall or fringe term.
pub const HALO: Nm = 1000;

/// Layers in stacking order from the substrate up, as the model counts them.
const STACK: [Layer; 5] = [Layer::Poly, Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3];

fn level(layer: Layer) -> Option<usize> {
    STACK.iter().position(|l| *l == layer)
}

fn sidewall_of(caps: &CapRules, layer: Layer) -> Option<(f64, f64)> {
    match layer {
        Layer::Met1 => Some((caps.met1.k_af_per_um, caps.met1.offset_um)),
        Layer::Met2 => Some((caps.met2.k_af_per_um, caps.met2.offset_um)),
        Layer::Met3 => Some((caps.met3.k_af_per_um, caps.met3.offset_um)),
        Layer::Li1 => Some((25.5, 0.14)),
        _ => None,
    }
}

/// Area cap (aF/um2) of `upper` over `lower`, and the fringe (aF/um) of an edge
/// of `upper` onto `lower` below it and of an edge of `lower` onto `upper` above.
/// The FiCC predictions leave out met2 and met3 over poly and met3 over li1,
/// which `Pairs::All` adds.
fn plate_of(caps: &CapRules, upper: Layer, lower: Layer, pairs: Pairs) -> Option<(f64, f64, f64)> {
    if pairs == Pairs::All {
        match (upper, lower) {
            (Layer::Met2, Layer::Poly) => return Some((24.50, 41.22, 11.17)),
            (Layer::Met3, Layer::Li1) => return Some((20.79, 46.71, 15.08)),
            (Layer::Met3, Layer::Poly) => return Some((16.06, 43.53, 9.18)),
            _ => {}
        }
    }
    use Layer::*;
    let p = match (upper, lower) {
        (Met2, Met1) => caps.met2_met1,
        (Met3, Met2) => caps.met3_met2,
        (Met3, Met1) => caps.met3_met1,
        (Met1, Li1) => return Some((114.20, 59.50, 34.70)),
        (Met1, Poly) => return Some((44.81, 46.72, 16.69)),
        (Li1, Poly) => return Some((94.16, 51.85, 25.14)),
        (Met2, Li1) => return Some((37.56, 46.28, 21.74)),
        _ => return None,
    };
    Some((p.area_af_per_um2, p.fringe_down_af_per_um, p.fringe_up_af_per_um))
}

/// Share of an edge's fringe that lands between lateral distances d0 and d1.
/// Magic spreads the fringe over its halo with a quarter-circle field, so the
/// share grows as (2/pi) atan(d / h) where h is the height of the dielectric.
fn fringe_share(d0: f64, d1: f64, h: f64) -> f64 {
    let f = |d: f64| (2.0 / std::f64::consts::PI) * (d / h).atan();
    (f(d1) - f(d0)).max(0.0)
}

fn height_between(caps: &CapRules, a: Layer, b: Layer) -> f64 {
    use Layer::*;
    let (lo, hi) = if level(a) < level(b) { (a, b) } else { (b, a) };
    match (lo, hi) {
        (Met1, Met2) => caps.gap_met1_met2_um,
        (Met2, Met3) => caps.gap_met2_met3_um,
        (Met1, Met3) => caps.gap_met1_met2_um + caps.thick_met2_um + caps.gap_met2_met3_um,
        _ => 0.3,
    }
}

fn overlap_1d(a0: Nm, a1: Nm, b0: Nm, b1: Nm) -> Nm {
    (a1.min(b1) - a0.max(b0)).max(0)
}

fn intersect(a: &Rect, b: &Rect) -> Option<Rect> {
    let x0 = a.x0.max(b.x0);
    let y0 = a.y0.max(b.y0);
    let x1 = a.x1.min(b.x1);
    let y1 = a.y1.min(b.y1);
    if x0 < x1 && y0 < y1 {
        Some(Rect::new(x0, y0, x1, y1))
    } else {
        None
    }
}

/// Area of `region` not covered by any of `covers`, by a compressed raster.
fn uncovered_area(region: &Rect, covers: &[Rect]) -> f64 {
    let clipped: Vec<Rect> = covers.iter().filter_map(|c| intersect(region, c)).collect();
    if clipped.is_empty() {
        return region.area() as f64;
    }
    let mut xs: Vec<Nm> = vec![region.x0, region.x1];
    let mut ys: Vec<Nm> = vec![region.y0, region.y1];
    for c in &clipped {
        xs.extend([c.x0, c.x1]);
        ys.extend([c.y0, c.y1]);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0.0;
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let cx = (xs[i] + xs[i + 1]) / 2;
            let cy = (ys[j] + ys[j + 1]) / 2;
            let covered = clipped
                .iter()
                .any(|c| c.x0 <= cx && cx < c.x1 && c.y0 <= cy && cy < c.y1);
            if !covered {
                area += ((xs[i + 1] - xs[i]) as f64) * ((ys[j + 1] - ys[j]) as f64);
            }
        }
    }
    area
}

/// An edge of a rectangle: the line it lies on, its span and its outward side.
#[derive(Clone, Copy, Debug)]
struct Edge {
    horizontal: bool,
    at: Nm,
    lo: Nm,
    hi: Nm,
    outward: Nm,
}

fn edges(r: &Rect) -> [Edge; 4] {
    [
        Edge { horizontal: false, at: r.x0, lo: r.y0, hi: r.y1, outward: -1 },
        Edge { horizontal: false, at: r.x1, lo: r.y0, hi: r.y1, outward: 1 },
        Edge { horizontal: true, at: r.y0, lo: r.x0, hi: r.x1, outward: -1 },
        Edge { horizontal: true, at: r.y1, lo: r.x0, hi: r.x1, outward: 1 },
    ]
}

/// Lateral distance from an edge to a rectangle beyond it, over the edge's
/// span: (near distance, far distance, shared length) or None.
fn beyond(edge: &Edge, r: &Rect) -> Option<(Nm, Nm, Nm)> {
    let (near, far, lo, hi) = if edge.horizontal {
        if edge.outward > 0 {
            (r.y0 - edge.at, r.y1 - edge.at, r.x0, r.x1)
        } else {
            (edge.at - r.y1, edge.at - r.y0, r.x0, r.x1)
        }
    } else if edge.outward > 0 {
        (r.x0 - edge.at, r.x1 - edge.at, r.y0, r.y1)
    } else {
        (edge.at - r.x1, edge.at - r.x0, r.y0, r.y1)
    };
    let shared = overlap_1d(edge.lo, edge.hi, lo, hi);
    if far <= 0 || shared == 0 {
        return None;
    }
    Some((near.max(0), far, shared))
}

/// Layer pairs that the overlap and fringe terms take.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pairs {
    /// Those of the FiCC predictions.
    Ficc,
    /// Every pair of the stack.
    All,
}

/// Predicted coupling between nets `a` and `b` over the tagged shapes, in fF.
pub fn coupling(caps: &CapRules, shapes: &[Tagged], a: Net, b: Net) -> CapTerms {
    coupling_of(caps, shapes, a, b, Pairs::Ficc)
}

fn coupling_of(caps: &CapRules, shapes: &[Tagged], a: Net, b: Net, pairs: Pairs) -> CapTerms {
    let mut terms = CapTerms::default();
    let on = |layer: Layer| -> Vec<&Tagged> { shapes.iter().filter(|s| s.layer == layer).collect() };

    // Sidewall, nearest facing edge with nothing drawn between
    for layer in STACK {
        let Some((k, off)) = sidewall_of(caps, layer) else { continue };
        let here = on(layer);
        for sa in here.iter().filter(|s| s.net == a) {
            for edge in edges(&sa.rect) {
                for sb in here.iter().filter(|s| s.net == b) {
                    let Some((near, _, shared)) = beyond(&edge, &sb.rect) else { continue };
                    if near == 0 || near > HALO {
                        continue;
                    }
                    let blocked = here
                        .iter()
                        .any(|sc| sc.rect != sa.rect && sc.rect != sb.rect && between(&edge, &sb.rect, &sc.rect, near));
                    if blocked {
                        continue;
                    }
                    terms.sidewall += k / (to_um(near) + off) * to_um(shared) * 1e-3;
                }
            }
        }
    }

    // Plates, less the area shielded by any layer between
    for (ui, upper) in STACK.iter().enumerate() {
        for lower in STACK.iter().take(ui) {
            let Some((area_cap, _, _)) = plate_of(caps, *upper, *lower, pairs) else { continue };
            let li = level(*lower).unwrap();
            let between: Vec<Rect> = shapes
                .iter()
                .filter(|s| level(s.layer).map(|l| l > li && l < ui).unwrap_or(false))
                .map(|s| s.rect)
                .collect();
            for (x, y) in [(a, b), (b, a)] {
                for su in on(*upper).iter().filter(|s| s.net == x) {
                    for sl in on(*lower).iter().filter(|s| s.net == y) {
                        if let Some(ov) = intersect(&su.rect, &sl.rect) {
                            let area = uncovered_area(&ov, &between);
                            terms.plate += area * 1e-6 * area_cap * 1e-3;
                        }
                    }
                }
            }
        }
    }

    // Fringe from an edge onto a plate of the other net on an adjacent level
    for (x, y) in [(a, b), (b, a)] {
        for se in shapes.iter().filter(|s| s.net == x) {
            let Some(le) = level(se.layer) else { continue };
            let same: Vec<&Tagged> = on(se.layer);
            for edge in edges(&se.rect) {
                // Nearest same-layer shape beyond the edge shields the fringe past it.
                let shield = same
                    .iter()
                    .filter(|s| s.rect != se.rect)
                    .filter_map(|s| beyond(&edge, &s.rect).map(|(n, _, _)| n))
                    .filter(|n| *n > 0)
                    .min()
                    .unwrap_or(HALO)
                    .min(HALO);
                for sp in shapes.iter().filter(|s| s.net == y && s.layer != se.layer) {
                    let Some(lp) = level(sp.layer) else { continue };
                    let (upper, lower) = if lp > le { (sp.layer, se.layer) } else { (se.layer, sp.layer) };
                    let Some((_, down, up)) = plate_of(caps, upper, lower, pairs) else { continue };
                    let per_um = if lp < le { down } else { up };
                    let Some((near, far, shared)) = beyond(&edge, &sp.rect) else { continue };
                    let lo = near.min(shield);
                    let hi = far.min(shield);
                    if hi <= lo {
                        continue;
                    }
                    let h = height_between(caps, se.layer, sp.layer);
                    let share = fringe_share(to_um(lo), to_um(hi), h);
                    terms.fringe += per_um * to_um(shared) * share * 1e-3;
                }
            }
        }
    }
    terms
}

// ------------------------------------------------------------------------------
// Whole capacitance of a net
// ------------------------------------------------------------------------------

/// Every capacitance of `net` over the tagged shapes, in fF: its coupling to
/// the shapes tagged Other on every layer pair of the stack, and its ground
/// term (`ground`) in the plate and fringe parts.
pub fn total(caps: &CapRules, shapes: &[Tagged], net: Net, diffusion: &[Rect]) -> CapTerms {
    let own: Vec<&Tagged> = shapes.iter().filter(|s| s.net == net).collect();
    let reach = |r: &Rect| own.iter().any(|o| overlap_1d(o.rect.x0 - 2 * HALO, o.rect.x1 + 2 * HALO, r.x0, r.x1) > 0
        && overlap_1d(o.rect.y0 - 2 * HALO, o.rect.y1 + 2 * HALO, r.y0, r.y1) > 0);
    // Shapes out of reach of every term are left out, which changes no term.
    let near: Vec<Tagged> = shapes.iter().filter(|s| s.net == net || reach(&s.rect)).copied().collect();
    let mut terms = coupling_of(caps, &near, net, Net::Other, Pairs::All);
    let ground = ground(caps, &near, net, diffusion);
    terms.plate += ground.plate;
    terms.fringe += ground.fringe;
    terms
}

/// Capacitance of `net` to the substrate, in fF, with Magic's nominal
/// defaultareacap and defaultperimeter of each layer: the area of the net's
/// wiring on a layer over no lower conductor of any net, and the length of
/// its outline on that layer where no lower conductor lies just outside.
/// Diffusion counts as a lower conductor of poly and li1 only: poly over it
/// is a gate, and li1 over it is a contact to the net's own source or drain.
/// Metal over diffusion is taken as over the substrate.
pub fn ground(caps: &CapRules, shapes: &[Tagged], net: Net, diffusion: &[Rect]) -> CapTerms {
    let mut terms = CapTerms::default();
    for (index, layer) in STACK.iter().enumerate() {
        let own: Vec<Rect> = shapes.iter().filter(|s| s.net == net && s.layer == *layer).map(|s| s.rect).collect();
        if own.is_empty() {
            continue;
        }
        let span = own.iter().skip(1).fold(own[0], |b, r| b.union(r)).grow(1);
        let mut below: Vec<Rect> = shapes
            .iter()
            .filter(|s| level(s.layer).is_some_and(|l| l < index))
            .filter_map(|s| intersect(&s.rect, &span))
            .collect();
        if matches!(layer, Layer::Poly | Layer::Li1) {
            below.extend(diffusion.iter().filter_map(|d| intersect(d, &span)));
        }
        let (area, edge) = exposed(&own, &below);
        let g = caps.ground[index];
        terms.plate += area * 1e-6 * g.area_af_per_um2 * 1e-3;
        terms.fringe += to_um(edge) * g.perimeter_af_per_um * 1e-3;
    }
    terms
}

/// Area (nm2) of the union of `own` over none of `below`, and the length (nm)
/// of its outline where the strip just outside lies over none of `below`.
fn exposed(own: &[Rect], below: &[Rect]) -> (f64, Nm) {
    let mut xs: Vec<Nm> = Vec::new();
    let mut ys: Vec<Nm> = Vec::new();
    for r in own.iter().chain(below) {
        xs.extend([r.x0, r.x1]);
        ys.extend([r.y0, r.y1]);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    // Centres at twice the scale, so that a cell 1 nm wide has one
    let inside = |rects: &[Rect], i: usize, j: usize| {
        let (cx, cy) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
        rects.iter().any(|r| 2 * r.x0 <= cx && cx < 2 * r.x1 && 2 * r.y0 <= cy && cy < 2 * r.y1)
    };
    let mut is_own = vec![vec![false; ny]; nx];
    let mut is_below = vec![vec![false; ny]; nx];
    for i in 0..nx {
        for j in 0..ny {
            is_own[i][j] = inside(own, i, j);
            is_below[i][j] = inside(below, i, j);
        }
    }
    let mut area = 0.0;
    let mut edge: Nm = 0;
    for i in 0..nx {
        for j in 0..ny {
            if !is_own[i][j] {
                continue;
            }
            let (w, h) = (xs[i + 1] - xs[i], ys[j + 1] - ys[j]);
            if !is_below[i][j] {
                area += w as f64 * h as f64;
            }
            // Each side that faces no own cell, where the cell beyond is clear
            let beyond = |di: isize, dj: isize| {
                let (a, b) = (i as isize + di, j as isize + dj);
                if a < 0 || b < 0 || a >= nx as isize || b >= ny as isize {
                    return Some(false);
                }
                let (a, b) = (a as usize, b as usize);
                if is_own[a][b] {
                    None
                } else {
                    Some(is_below[a][b])
                }
            };
            for (di, dj, length) in [(-1, 0, h), (1, 0, h), (0, -1, w), (0, 1, w)] {
                if beyond(di, dj) == Some(false) {
                    edge += length;
                }
            }
        }
    }
    (area, edge)
}

/// Whether `other` stands between an edge and a shape `near` away over their shared span.
fn between(edge: &Edge, target: &Rect, other: &Rect, near: Nm) -> bool {
    let Some((n, _, _)) = beyond(edge, other) else { return false };
    if n >= near {
        return false;
    }
    let (t0, t1) = span(edge, target);
    let (o0, o1) = span(edge, other);
    overlap_1d(edge.lo.max(t0), edge.hi.min(t1), o0, o1) > 0
}

fn span(edge: &Edge, r: &Rect) -> (Nm, Nm) {
    if edge.horizontal {
        (r.x0, r.x1)
    } else {
        (r.y0, r.y1)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::sky130a::CAPS;

    fn t(layer: Layer, rect: Rect, net: Net) -> Tagged {
        Tagged { layer, rect, net }
    }

    #[test]
    fn sidewall_matches_tech_file_numbers() {
        // Two met2 lines 10 um long at 0.14 um: 10 x 50 / (0.14 + 0.3) aF.
        let shapes = [
            t(Layer::Met2, Rect::new(0, 0, 10_000, 140), Net::Fg),
            t(Layer::Met2, Rect::new(0, 280, 10_000, 420), Net::Cg),
        ];
        let c = coupling(&CAPS, &shapes, Net::Fg, Net::Cg);
        let hand = 10.0 * 50.0 / 0.44 * 1e-3;
        assert!((c.sidewall - hand).abs() < 1e-9, "{} vs {}", c.sidewall, hand);
        assert_eq!(c.plate, 0.0);
    }

    #[test]
    fn small_comb_against_hand_calculation() {
        // Three met2 fingers 5 um long at 0.14 um over a CG met1 plate:
        // sidewall 2 x 5 x 50 / 0.44 aF, plate of the two FG fingers
        // 2 x 0.7 um2 x 133.86 aF/um2, and the FG edges that face no finger
        // fringe 67.05 aF/um onto the plate out to the 1 um halo.
        let fg = Net::Fg;
        let cg = Net::Cg;
        let shapes = [
            t(Layer::Met2, Rect::new(0, 0, 140, 5000), fg),
            t(Layer::Met2, Rect::new(280, 0, 420, 5000), cg),
            t(Layer::Met2, Rect::new(560, 0, 700, 5000), fg),
            t(Layer::Met1, Rect::new(-2000, -2000, 2700, 7000), cg),
        ];
        let c = coupling(&CAPS, &shapes, fg, cg);
        let sidewall = 2.0 * 5.0 * 50.0 / 0.44 * 1e-3;
        let plate = 2.0 * 0.14 * 5.0 * 133.86 * 1e-3;
        let share = |d0: f64, d1: f64| {
            (2.0 / std::f64::consts::PI) * ((d1 / 0.27f64).atan() - (d0 / 0.27f64).atan())
        };
        let outer_long = 2.0 * 5.0 * 67.05 * share(0.0, 1.0);
        let inner_long = 2.0 * 5.0 * 67.05 * share(0.0, 0.14);
        let ends = 4.0 * 0.14 * 67.05 * share(0.0, 1.0);
        let fringe = (outer_long + inner_long + ends) * 1e-3;
        assert!((c.sidewall - sidewall).abs() < 1e-9, "sidewall {} vs {}", c.sidewall, sidewall);
        assert!((c.plate - plate).abs() < 1e-9, "plate {} vs {}", c.plate, plate);
        assert!((c.fringe - fringe).abs() < 1e-9, "fringe {} vs {}", c.fringe, fringe);
        let total = sidewall + plate + fringe;
        assert!((c.total() - total).abs() / total < 0.01);
    }

    #[test]
    fn plate_is_shielded_by_a_layer_between() {
        let open = [
            t(Layer::Met3, Rect::new(0, 0, 2000, 2000), Net::Fg),
            t(Layer::Met1, Rect::new(0, 0, 2000, 2000), Net::Cg),
        ];
        let c = coupling(&CAPS, &open, Net::Fg, Net::Cg);
        assert!((c.plate - 4.0 * 34.54e-3).abs() < 1e-9);
        let shielded = [
            open[0],
            open[1],
            t(Layer::Met2, Rect::new(0, 0, 2000, 1000), Net::Other),
        ];
        let c = coupling(&CAPS, &shielded, Net::Fg, Net::Cg);
        assert!((c.plate - 2.0 * 34.54e-3).abs() < 1e-9);
    }

    #[test]
    fn met2_line_over_the_substrate_by_hand() {
        // 10 um x 0.14 um of met2 alone: 1.4 um2 at 17.5 aF/um2 and
        // 20.28 um of edge at 37.76 aF/um, 790.27 aF.
        let line = [t(Layer::Met2, Rect::new(0, 0, 10_000, 140), Net::Bitline)];
        let c = total(&CAPS, &line, Net::Bitline, &[]);
        let hand = (1.4 * 17.5 + 20.28 * 37.76) * 1e-3;
        assert!((c.total() - hand).abs() < 1e-9, "{} vs {}", c.total(), hand);
        assert_eq!(c.sidewall, 0.0);
        assert!((c.plate - 1.4 * 17.5e-3).abs() < 1e-12);

        // A neighbour 0.14 um away adds its sidewall along the facing 10 um.
        let pair = [line[0], t(Layer::Met2, Rect::new(0, 280, 10_000, 420), Net::Other)];
        let c = total(&CAPS, &pair, Net::Bitline, &[]);
        let sidewall = 10.0 * 50.0 / 0.44 * 1e-3;
        assert!((c.sidewall - sidewall).abs() < 1e-9, "{}", c.sidewall);
        assert!((c.total() - hand - sidewall).abs() < 1e-9);
    }

    #[test]
    fn line_over_a_plate_has_no_ground_term() {
        let shapes = [
            t(Layer::Met2, Rect::new(0, 0, 10_000, 140), Net::Bitline),
            t(Layer::Met1, Rect::new(-2_000, -2_000, 12_000, 2_140), Net::Other),
        ];
        let g = ground(&CAPS, &shapes, Net::Bitline, &[]);
        assert_eq!(g.total(), 0.0);
        let c = total(&CAPS, &shapes, Net::Bitline, &[]);
        assert!((c.plate - 1.4 * 133.86e-3).abs() < 1e-9, "{}", c.plate);
        assert!(c.fringe > 0.0);

        // Half covered: the uncovered half and its outline count.
        let half = [shapes[0], t(Layer::Met1, Rect::new(5_000, -2_000, 12_000, 2_140), Net::Other)];
        let g = ground(&CAPS, &half, Net::Bitline, &[]);
        assert!((g.plate - 0.7 * 17.5e-3).abs() < 1e-12, "{}", g.plate);
        assert!((g.fringe - 10.14 * 37.76e-3).abs() < 1e-12, "{}", g.fringe);
    }

    #[test]
    fn gate_over_diffusion_is_no_wiring() {
        // Poly 1 um wide crossing a 2 um diffusion, 0.5 um past it each way.
        let gate = [t(Layer::Poly, Rect::new(0, -500, 1_000, 2_500), Net::Bitline)];
        let diffusion = [Rect::new(-300, 0, 1_300, 2_000)];
        let g = ground(&CAPS, &gate, Net::Bitline, &diffusion);
        assert!((g.plate - 1.0 * 106.13e-3).abs() < 1e-12, "{}", g.plate);
        assert!((g.fringe - 4.0 * 55.27e-3).abs() < 1e-12, "{}", g.fringe);
        let bare = ground(&CAPS, &gate, Net::Bitline, &[]);
        assert!((bare.plate - 3.0 * 106.13e-3).abs() < 1e-12);
    }

    #[test]
    fn far_line_is_shielded_by_a_near_one() {
        let shapes = [
            t(Layer::Met2, Rect::new(0, 0, 10_000, 140), Net::Fg),
            t(Layer::Met2, Rect::new(0, 280, 10_000, 420), Net::Other),
            t(Layer::Met2, Rect::new(0, 560, 10_000, 700), Net::Cg),
        ];
        let c = coupling(&CAPS, &shapes, Net::Fg, Net::Cg);
        assert_eq!(c.sidewall, 0.0);
    }
}
