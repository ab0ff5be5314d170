// ------------------------------------------------------------------------------
// ficc/check.rs : closed-cage rules on rectangles, for the model and for GDS
// ------------------------------------------------------------------------------

use std::collections::VecDeque;
use std::fmt;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};

use crate::geom::{to_um, Nm, Point, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::ReadCell;

/// Bounds of the closed-cage rules, in nm.
#[derive(Clone, Copy, Debug)]
pub struct CageRules {
    /// Width of the met2 ring that carries the via rows.
    pub ring_width: Nm,
    /// Floor and roof must cover the inner electrode grown by this much.
    pub margin: Nm,
    /// Largest centre-to-centre gap of two neighbouring vias along the ring.
    pub via1_max_gap: Nm,
    pub via2_max_gap: Nm,
    /// Largest side of the one floor opening through which FG leaves.
    pub exit_max: Nm,
}

pub const CAGE_RULES: CageRules = CageRules {
    ring_width: 320,
    margin: 300,
    via1_max_gap: 480,
    via2_max_gap: 600,
    exit_max: 1200,
};

/// The metal of a cage and its inner electrode, as rectangles.
#[derive(Clone, Debug, Default)]
pub struct CageShapes {
    pub met1: Vec<Rect>,
    pub via1: Vec<Rect>,
    pub met2: Vec<Rect>,
    pub via2: Vec<Rect>,
    pub met3: Vec<Rect>,
    /// A point on the inner electrode (met2).
    pub inner: Point,
}

impl CageShapes {
    /// Takes the metal of a GDS cell, with a point on the inner electrode.
    pub fn from_read(cell: &ReadCell, inner: Point) -> Self {
        CageShapes {
            met1: cell.on(Layer::Met1).to_vec(),
            via1: cell.on(Layer::Via1).to_vec(),
            met2: cell.on(Layer::Met2).to_vec(),
            via2: cell.on(Layer::Via2).to_vec(),
            met3: cell.on(Layer::Met3).to_vec(),
            inner,
        }
    }
}

/// A broken cage rule, with the place it was found.
#[derive(Clone, Debug, PartialEq)]
pub struct CageFault {
    pub what: String,
    pub at: Option<Point>,
}

impl CageFault {
    fn new(what: &str, at: Option<Point>) -> Self {
        CageFault {
            what: what.to_string(),
            at,
        }
    }
}

impl fmt::Display for CageFault {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.at {
            Some(p) => write!(f, "{} at ({:.3}, {:.3}) um", self.what, to_um(p.x), to_um(p.y)),
            None => write!(f, "{}", self.what),
        }
    }
}

/// What a passing check measured.
#[derive(Clone, Debug)]
pub struct CageReport {
    pub via1_count: usize,
    pub via2_count: usize,
    pub via1_gap: Nm,
    pub via2_gap: Nm,
    pub exit: Rect,
    pub outline: Rect,
}

// ------------------------------------------------------------------------------
// Compressed raster
// ------------------------------------------------------------------------------

/// A grid whose lines are every rectangle edge, so that each cell is wholly in
/// or out of every layer and a gap of one grid step is a cell of its own.
struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
}

impl Grid {
    fn new(rects: &[&Vec<Rect>], border: Nm) -> Option<Grid> {
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for set in rects {
            for r in set.iter() {
                xs.extend([r.x0, r.x1]);
                ys.extend([r.y0, r.y1]);
            }
        }
        if xs.is_empty() {
            return None;
        }
        let (xmin, xmax) = (*xs.iter().min()?, *xs.iter().max()?);
        let (ymin, ymax) = (*ys.iter().min()?, *ys.iter().max()?);
        xs.extend([xmin - border, xmax + border]);
        ys.extend([ymin - border, ymax + border]);
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Some(Grid { xs, ys })
    }

    fn nx(&self) -> usize {
        self.xs.len() - 1
    }

    fn ny(&self) -> usize {
        self.ys.len() - 1
    }

    fn idx(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }

    fn cell_rect(&self, i: usize, j: usize) -> Rect {
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    fn centre(&self, k: usize) -> Point {
        let (i, j) = (k % self.nx(), k / self.nx());
        self.cell_rect(i, j).centre()
    }

    fn paint(&self, rects: &[Rect]) -> Vec<bool> {
        let mut map = vec![false; self.nx() * self.ny()];
        for r in rects {
            let i0 = self.xs.partition_point(|x| *x < r.x0);
            let i1 = self.xs.partition_point(|x| *x < r.x1);
            let j0 = self.ys.partition_point(|y| *y < r.y0);
            let j1 = self.ys.partition_point(|y| *y < r.y1);
            for j in j0..j1 {
                for i in i0..i1 {
                    map[j * self.nx() + i] = true;
                }
            }
        }
        map
    }

    fn find(&self, p: Point) -> Option<usize> {
        let i = self.xs.partition_point(|x| *x <= p.x).checked_sub(1)?;
        let j = self.ys.partition_point(|y| *y <= p.y).checked_sub(1)?;
        if i >= self.nx() || j >= self.ny() {
            return None;
        }
        Some(self.idx(i, j))
    }

    fn neighbours(&self, k: usize) -> impl Iterator<Item = usize> + '_ {
        let (i, j) = ((k % self.nx()) as isize, (k / self.nx()) as isize);
        [(i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)]
            .into_iter()
            .filter(|(a, b)| *a >= 0 && *b >= 0 && (*a as usize) < self.nx() && (*b as usize) < self.ny())
            .map(|(a, b)| self.idx(a as usize, b as usize))
    }

    /// Cells reachable from the seeds through cells where `pass` holds.
    fn flood(&self, seeds: &[usize], pass: &dyn Fn(usize) -> bool) -> Vec<bool> {
        let mut seen = vec![false; self.nx() * self.ny()];
        let mut queue = VecDeque::new();
        for s in seeds {
            if pass(*s) && !seen[*s] {
                seen[*s] = true;
                queue.push_back(*s);
            }
        }
        while let Some(k) = queue.pop_front() {
            for n in self.neighbours(k) {
                if !seen[n] && pass(n) {
                    seen[n] = true;
                    queue.push_back(n);
                }
            }
        }
        seen
    }

    fn border(&self) -> Vec<usize> {
        let mut out = Vec::new();
        for i in 0..self.nx() {
            out.push(self.idx(i, 0));
            out.push(self.idx(i, self.ny() - 1));
        }
        for j in 0..self.ny() {
            out.push(self.idx(0, j));
            out.push(self.idx(self.nx() - 1, j));
        }
        out
    }
}

// ------------------------------------------------------------------------------
// The rules
// ------------------------------------------------------------------------------

/// Checks that the inner electrode is closed in: a met2 ring with no gap, a
/// met1 floor and a met3 roof over the electrode plus the margin, one floor
/// opening for the FG exit, and via rows along the ring with no gap over the
/// largest pitch.
pub fn check_cage(shapes: &CageShapes, rules: &CageRules) -> Result<CageReport, CageFault> {
    let layers = [&shapes.met1, &shapes.via1, &shapes.met2, &shapes.via2, &shapes.met3];
    let grid = Grid::new(&layers, 1000).ok_or_else(|| CageFault::new("no metal in the cell", None))?;
    let m1 = grid.paint(&shapes.met1);
    let v1 = grid.paint(&shapes.via1);
    let m2 = grid.paint(&shapes.met2);
    let m3 = grid.paint(&shapes.met3);

    // Inner electrode
    let seed = grid
        .find(shapes.inner)
        .filter(|k| m2[*k])
        .ok_or_else(|| CageFault::new("the FG label is not on met2", Some(shapes.inner)))?;
    let inner = grid.flood(&[seed], &|k| m2[k]);
    let inner_rects: Vec<Rect> = (0..inner.len())
        .filter(|k| inner[*k])
        .map(|k| grid.cell_rect(k % grid.nx(), k / grid.nx()))
        .collect();
    let inner_box = crate::geom::bbox(inner_rects.iter()).expect("seeded");

    // Ring
    let outside = grid.flood(&grid.border(), &|k| !m2[k]);
    let breached: Vec<usize> = (0..inner.len())
        .filter(|k| inner[*k])
        .flat_map(|k| grid.neighbours(k).filter(|n| outside[*n]).collect::<Vec<_>>())
        .collect();
    if !breached.is_empty() {
        return Err(CageFault::new(
            "met2 ring is open: the inner electrode is reached from outside",
            Some(ring_gap(&grid, &m2, &inner, &breached)),
        ));
    }
    // The outline is taken from the hole inside the ring. What met2 encloses
    // would run on along any met2 that joins the ring from outside, such as
    // the fill between the two cages of a pair, and take in the other cage.
    let hole = grid.flood(&[seed], &|k| !m2[k] || inner[k]);
    let outline = crate::geom::bbox(
        (0..hole.len())
            .filter(|k| hole[*k])
            .map(|k| grid.cell_rect(k % grid.nx(), k / grid.nx()))
            .collect::<Vec<_>>()
            .iter(),
    )
    .expect("inner is enclosed")
    .grow(rules.ring_width);

    // Floor and roof
    let cover = inner_box.grow(rules.margin);
    // Every grid cell is wholly in or out of each layer, so a cell that only
    // reaches into the cover decides for the part inside it.
    let in_cover = |k: usize| cover.overlaps(&grid.cell_rect(k % grid.nx(), k / grid.nx()));
    if let Some(k) = (0..m3.len()).find(|k| in_cover(*k) && !m3[*k]) {
        let r = grid.cell_rect(k % grid.nx(), k / grid.nx());
        let inside = Rect::new(r.x0.max(cover.x0), r.y0.max(cover.y0), r.x1.min(cover.x1), r.y1.min(cover.y1));
        return Err(CageFault::new(
            "met3 roof does not cover the inner electrode and its margin",
            Some(inside.centre()),
        ));
    }
    let fg_via: Vec<usize> = (0..v1.len()).filter(|k| v1[*k] && inner[*k]).collect();
    let fg_m1 = grid.flood(&fg_via, &|k| m1[k]);
    let floor = |k: usize| m1[k] && !fg_m1[k];
    let mut seen = vec![false; m1.len()];
    let mut openings: Vec<(Rect, bool)> = Vec::new();
    for k in 0..m1.len() {
        if in_cover(k) && !floor(k) && !seen[k] {
            let part = grid.flood(&[k], &|n| in_cover(n) && !floor(n));
            let cells: Vec<usize> = (0..part.len()).filter(|n| part[*n]).collect();
            for n in &cells {
                seen[*n] = true;
            }
            let rects: Vec<Rect> = cells
                .iter()
                .map(|n| grid.cell_rect(n % grid.nx(), n / grid.nx()))
                .collect();
            let b = crate::geom::bbox(rects.iter()).expect("non-empty");
            let holds_fg = cells.iter().any(|n| fg_m1[*n]);
            openings.push((b, holds_fg));
        }
    }
    let exits: Vec<&(Rect, bool)> = openings.iter().filter(|(_, fg)| *fg).collect();
    if let Some((b, _)) = openings.iter().find(|(_, fg)| !*fg) {
        return Err(CageFault::new(
            "met1 floor has an opening other than the FG exit",
            Some(b.centre()),
        ));
    }
    let exit = match exits.as_slice() {
        [] => {
            return Err(CageFault::new(
                "met1 floor has no FG exit: FG does not leave the cage through the floor",
                Some(shapes.inner),
            ))
        }
        [one] => one.0,
        [_, second, ..] => {
            return Err(CageFault::new("met1 floor has a second FG exit", Some(second.0.centre())))
        }
    };
    if exit.width() > rules.exit_max || exit.height() > rules.exit_max {
        return Err(CageFault::new(
            &format!(
                "FG exit is {:.3} x {:.3} um, over the {:.3} um bound",
                to_um(exit.width()),
                to_um(exit.height()),
                to_um(rules.exit_max)
            ),
            Some(exit.centre()),
        ));
    }

    // Via rows along the ring
    let ring = outline;
    let (via1_count, via1_gap) = via_row(&shapes.via1, &ring, rules.ring_width, rules.via1_max_gap, "via1", &|r| {
        let c = r.centre();
        grid.find(c).map(|k| m2[k] && floor(k) && !inner[k]).unwrap_or(false)
    })?;
    let (via2_count, via2_gap) = via_row(&shapes.via2, &ring, rules.ring_width, rules.via2_max_gap, "via2", &|r| {
        let c = r.centre();
        grid.find(c).map(|k| m2[k] && m3[k] && !inner[k]).unwrap_or(false)
    })?;

    Ok(CageReport {
        via1_count,
        via2_count,
        via1_gap,
        via2_gap,
        exit,
        outline,
    })
}

/// The place where a path from the electrode to the outside passes between
/// two pieces of one met2 shape, nearest the outside end of the path.
fn ring_gap(grid: &Grid, m2: &[bool], inner: &[bool], breached: &[usize]) -> Point {
    let mut part = vec![usize::MAX; m2.len()];
    let mut count = 0;
    for k in 0..m2.len() {
        if m2[k] && !inner[k] && part[k] == usize::MAX {
            let piece = grid.flood(&[k], &|n| m2[n]);
            for n in 0..piece.len() {
                if piece[n] {
                    part[n] = count;
                }
            }
            count += 1;
        }
    }
    let mut parent = vec![usize::MAX; m2.len()];
    let mut queue = VecDeque::new();
    for s in breached {
        parent[*s] = *s;
        queue.push_back(*s);
    }
    let border: std::collections::HashSet<usize> = grid.border().into_iter().collect();
    let mut end = None;
    while let Some(k) = queue.pop_front() {
        if border.contains(&k) {
            end = Some(k);
            break;
        }
        for n in grid.neighbours(k) {
            if !m2[n] && parent[n] == usize::MAX {
                parent[n] = k;
                queue.push_back(n);
            }
        }
    }
    let Some(mut k) = end else { return grid.centre(breached[0]) };
    let nx = grid.nx();
    loop {
        let (i, j) = (k % nx, k / nx);
        let squeezed = |a: Option<usize>, b: Option<usize>| match (a, b) {
            (Some(a), Some(b)) => m2[a] && m2[b] && part[a] != usize::MAX && part[a] == part[b],
            _ => false,
        };
        let left = (i > 0).then(|| k - 1);
        let right = (i + 1 < nx).then(|| k + 1);
        let below = (j > 0).then(|| k - nx);
        let above = (j + 1 < grid.ny()).then(|| k + nx);
        if squeezed(left, right) || squeezed(below, above) {
            return grid.centre(k);
        }
        if parent[k] == k {
            return grid.centre(k);
        }
        k = parent[k];
    }
}

/// Places every via of the ring on the ring's centre line and returns the
/// count and the largest gap between neighbours along the loop.
fn via_row(
    vias: &[Rect],
    outline: &Rect,
    ring_width: Nm,
    max_gap: Nm,
    name: &str,
    joins: &dyn Fn(&Rect) -> bool,
) -> Result<(usize, Nm), CageFault> {
    let line = outline.grow(-ring_width / 2);
    let (w, h) = (line.width(), line.height());
    let perimeter = 2 * (w + h);
    let mut positions: Vec<(Nm, Point)> = Vec::new();
    for v in vias {
        let c = v.centre();
        let inside_band = outline.contains(v) && !outline.grow(-ring_width).contains(v);
        if !inside_band || !joins(v) {
            continue;
        }
        let dl = (c.x - line.x0).abs();
        let dr = (c.x - line.x1).abs();
        let db = (c.y - line.y0).abs();
        let dt = (c.y - line.y1).abs();
        let nearest = dl.min(dr).min(db).min(dt);
        let t = if nearest == db {
            c.x.clamp(line.x0, line.x1) - line.x0
        } else if nearest == dr {
            w + c.y.clamp(line.y0, line.y1) - line.y0
        } else if nearest == dt {
            w + h + line.x1 - c.x.clamp(line.x0, line.x1)
        } else {
            2 * w + h + line.y1 - c.y.clamp(line.y0, line.y1)
        };
        positions.push((t, c));
    }
    if positions.len() < 4 {
        return Err(CageFault::new(
            &format!("{} row along the ring has {} vias", name, positions.len()),
            Some(outline.centre()),
        ));
    }
    positions.sort_by_key(|p| p.0);
    let mut worst = 0;
    let mut worst_at = positions[0].1;
    for i in 0..positions.len() {
        let (t0, p0) = positions[i];
        let (t1, p1) = if i + 1 < positions.len() {
            positions[i + 1]
        } else {
            (positions[0].0 + perimeter, positions[0].1)
        };
        let gap = t1 - t0;
        if gap > worst {
            worst = gap;
            worst_at = Point::new((p0.x + p1.x) / 2, (p0.y + p1.y) / 2);
        }
    }
    if worst > max_gap {
        return Err(CageFault::new(
            &format!(
                "{} row has a gap of {:.3} um, over the {:.3} um pitch bound",
                name,
                to_um(worst),
                to_um(max_gap)
            ),
            Some(worst_at),
        ));
    }
    Ok((positions.len(), worst))
}

// ------------------------------------------------------------------------------
// Floating gates
// ------------------------------------------------------------------------------

/// A text of a GDS cell: its string, layer and place.
pub type Text = (String, Layer, Point);

/// Whether a met2 label names a floating gate: FG alone, or FG followed by
/// capital letters and digits (FGA, FGB).
pub fn is_fg_name(text: &str) -> bool {
    text.strip_prefix("FG")
        .is_some_and(|rest| rest.chars().all(|c| c.is_ascii_uppercase() || c.is_ascii_digit()))
}

/// A floating gate of a cell: the name of its met2 label and the label's place.
#[derive(Clone, Debug, PartialEq)]
pub struct FloatingGate {
    pub name: String,
    pub inner: Point,
}

const NET_LAYERS: [Layer; 5] = [Layer::Poly, Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3];

/// Each cut with the two layers it joins.
const CUTS: [(Layer, Layer, Layer); 4] = [
    (Layer::Licon, Layer::Poly, Layer::Li1),
    (Layer::Mcon, Layer::Li1, Layer::Met1),
    (Layer::Via1, Layer::Met1, Layer::Met2),
    (Layer::Via2, Layer::Met2, Layer::Met3),
];

/// Nets of a cell from poly to met3, with their gates and diffusion contacts.
struct Nets {
    shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    /// Poly over diff, as (shape, middle of the channel).
    gates: Vec<(usize, Point)>,
    /// Li1 shapes on a licon that lands on diff or tap.
    contacts: Vec<usize>,
}

/// Overlap, or an edge shared over some length. Shapes that meet at a corner
/// alone are kept apart, so a net is never joined to a terminal it lacks.
fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

impl Nets {
    fn of(cell: &ReadCell) -> Nets {
        let shapes: Vec<(Layer, Rect)> = NET_LAYERS
            .iter()
            .flat_map(|layer| cell.on(*layer).iter().map(move |rect| (*layer, *rect)))
            .collect();
        let mut nets = Nets {
            parent: (0..shapes.len()).collect(),
            shapes,
            gates: Vec::new(),
            contacts: Vec::new(),
        };

        // One layer
        for a in 0..nets.shapes.len() {
            for b in a + 1..nets.shapes.len() {
                let ((layer_a, rect_a), (layer_b, rect_b)) = (nets.shapes[a], nets.shapes[b]);
                if layer_a == layer_b && joined(&rect_a, &rect_b) {
                    nets.join(a, b);
                }
            }
        }

        // Cuts
        for (cut, lower, upper) in CUTS {
            for rect in cell.on(cut) {
                let ends: Vec<usize> = (0..nets.shapes.len())
                    .filter(|k| {
                        let (layer, shape) = nets.shapes[*k];
                        (layer == lower || layer == upper) && shape.overlaps(rect)
                    })
                    .collect();
                for pair in ends.windows(2) {
                    nets.join(pair[0], pair[1]);
                }
            }
        }

        // Gates and diffusion contacts
        let diffusion: Vec<Rect> = cell.on(Layer::Diff).iter().chain(cell.on(Layer::Tap)).copied().collect();
        for k in 0..nets.shapes.len() {
            let (layer, shape) = nets.shapes[k];
            if layer == Layer::Poly {
                for diff in cell.on(Layer::Diff).iter().filter(|diff| diff.overlaps(&shape)) {
                    let (x0, y0) = (shape.x0.max(diff.x0), shape.y0.max(diff.y0));
                    let (x1, y1) = (shape.x1.min(diff.x1), shape.y1.min(diff.y1));
                    nets.gates.push((k, Rect::new(x0, y0, x1, y1).centre()));
                }
            }
            if layer == Layer::Li1
                && cell
                    .on(Layer::Licon)
                    .iter()
                    .any(|cut| cut.overlaps(&shape) && diffusion.iter().any(|d| d.overlaps(cut)))
            {
                nets.contacts.push(k);
            }
        }
        nets
    }

    fn root(&self, mut k: usize) -> usize {
        while self.parent[k] != k {
            k = self.parent[k];
        }
        k
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.root(a), self.root(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }

    /// The net of the shape under a text.
    fn at(&self, layer: Layer, point: Point) -> Option<usize> {
        (0..self.shapes.len())
            .find(|k| self.shapes[*k].0 == layer && self.shapes[*k].1.contains_point(point))
            .map(|k| self.root(k))
    }

    /// Nets whose only device terminals are gates, each with the place of its
    /// first gate.
    fn gate_only(&self) -> Vec<(usize, Point)> {
        let contacted: Vec<usize> = self.contacts.iter().map(|k| self.root(*k)).collect();
        let mut out: Vec<(usize, Point)> = Vec::new();
        for (k, at) in &self.gates {
            let net = self.root(*k);
            if !contacted.contains(&net) && !out.iter().any(|(seen, _)| *seen == net) {
                out.push((net, *at));
            }
        }
        out
    }
}

/// Every floating gate of a cell, and the faults met in finding them. A met2
/// label with an FG name marks one. A net whose only device terminals are
/// gates and which is not a port is one too, and must carry such a label: a
/// cage whose label is renamed or lost would otherwise go unchecked.
pub fn floating_gates(cell: &ReadCell, ports: &[Text]) -> (Vec<FloatingGate>, Vec<CageFault>) {
    let nets = Nets::of(cell);
    let mut gates: Vec<(FloatingGate, Option<usize>)> = Vec::new();
    let mut faults = Vec::new();
    let mut reported: Vec<usize> = Vec::new();

    // Named on met2
    for (name, layer, at) in &cell.labels {
        if *layer != Layer::Met2 || !is_fg_name(name) {
            continue;
        }
        let net = nets.at(Layer::Met2, *at);
        if let Some((gate, other)) = gates.iter().find(|(gate, _)| gate.name == *name) {
            let repeated = match net {
                Some(_) => *other == net,
                None => gate.inner == *at,
            };
            if !repeated {
                faults.push(CageFault::new(&format!("label {} names two electrodes", name), Some(*at)));
                reported.extend(net);
            }
        } else if let Some((gate, _)) = gates.iter().find(|(_, other)| net.is_some() && *other == net) {
            faults.push(CageFault::new(
                &format!("labels {} and {} name one electrode", gate.name, name),
                Some(*at),
            ));
        } else {
            gates.push((
                FloatingGate {
                    name: name.clone(),
                    inner: *at,
                },
                net,
            ));
        }
    }

    // Found by their terminals
    let port_nets: Vec<usize> = ports.iter().filter_map(|(_, layer, at)| nets.at(*layer, *at)).collect();
    for (net, at) in nets.gate_only() {
        if port_nets.contains(&net) || reported.contains(&net) || gates.iter().any(|(_, named)| *named == Some(net)) {
            continue;
        }
        let mut names: Vec<&str> = cell
            .labels
            .iter()
            .filter(|(_, layer, place)| nets.at(*layer, *place) == Some(net))
            .map(|(name, _, _)| name.as_str())
            .collect();
        names.sort_unstable();
        names.dedup();
        let what = match names.as_slice() {
            [] => "floating gate with no FG label on met2".to_string(),
            _ => format!("floating gate with no FG label on met2, labelled {}", names.join(", ")),
        };
        faults.push(CageFault::new(&what, Some(at)));
    }

    if gates.is_empty() && faults.is_empty() {
        faults.push(CageFault::new("no FG label on met2: no inner electrode to check", None));
    }
    let mut gates: Vec<FloatingGate> = gates.into_iter().map(|(gate, _)| gate).collect();
    gates.sort_by(|a, b| a.name.cmp(&b.name));
    (gates, faults)
}

/// Texts on a pin purpose, which mark the ports of a cell.
fn port_texts(kit: &Kit, path: &Path, cell: &str) -> Result<Vec<Text>, String> {
    let lib = GdsLibrary::load(path)
        .map_err(|e| format!("{}: not a readable GDS file ({:?})", path.display(), e))?;
    let gs = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| format!("{}: no cell named {}", path.display(), cell))?;
    Ok(gs
        .elems
        .iter()
        .filter_map(|elem| match elem {
            GdsElement::GdsTextElem(text) => Layer::ALL
                .iter()
                .copied()
                .find(|layer| {
                    let g = (kit.gds)(*layer);
                    g.layer == text.layer && g.pin == Some(text.texttype)
                })
                .map(|layer| (text.string.clone(), layer, Point::new(text.xy.x as i64, text.xy.y as i64))),
            _ => None,
        })
        .collect())
}

/// The command's whole check on one cell of a GDS file: the cage of every
/// floating gate, by name. A failure lists every fault on one line.
pub fn check_gds(kit: &Kit, path: &Path, cell: Option<&str>) -> Result<Vec<(String, CageReport)>, String> {
    let read = crate::layout::read_gds(kit, path, cell)?;
    let ports = port_texts(kit, path, &read.name)?;
    let (gates, found) = floating_gates(&read, &ports);
    let mut faults: Vec<String> = found.iter().map(|fault| fault.to_string()).collect();

    // Cages
    let mut reports = Vec::new();
    let mut shapes = CageShapes::from_read(&read, Point::new(0, 0));
    for gate in gates {
        shapes.inner = gate.inner;
        match check_cage(&shapes, &CAGE_RULES) {
            Ok(report) => reports.push((gate.name, report)),
            Err(fault) => faults.push(format!("{}: {}", gate.name, fault)),
        }
    }
    if !faults.is_empty() {
        return Err(format!("{}: {}", read.name, faults.join("; ")));
    }
    Ok(reports)
}
