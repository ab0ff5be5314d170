// ------------------------------------------------------------------------------
// ficc/mod.rs : fishbone, cage, comb and probe generators
// ------------------------------------------------------------------------------

pub mod check;
pub mod design;
pub mod model;

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{self, MosLayout, MosSize};
use crate::geom::{snap_down, Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::Cell;
use check::{CageFault, CageReport, CageShapes, CAGE_RULES};
use model::{CapTerms, Net, Tagged};

pub const GENERATOR: &str = "libcage";

/// Sizes of the fishbone and its cage, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FishboneSize {
    /// Inner ribs on each side of the spine.
    pub ribs: usize,
    /// Spine edge to ring inner edge on each side.
    pub arm: Nm,
    pub rib_width: Nm,
    pub rib_space: Nm,
    pub spine_width: Nm,
    pub ring_width: Nm,
}

impl FishboneSize {
    pub fn new(ribs: usize, arm: Nm) -> Self {
        FishboneSize {
            ribs,
            arm,
            rib_width: 140,
            rib_space: 140,
            spine_width: 300,
            ring_width: CAGE_RULES.ring_width,
        }
    }

    pub fn outline(&self) -> Rect {
        let w = 2 * self.ring_width + 2 * self.arm + self.spine_width;
        let rows = self.ribs as Nm * 2 - 1;
        let h = 2 * self.ring_width + rows * self.rib_width + (rows + 1) * self.rib_space;
        Rect::new(0, 0, w, h)
    }
}

/// The drawn metal of a FiCC or a comb, with nets, before the transistor.
#[derive(Clone, Debug, Default)]
pub struct Electrodes {
    pub shapes: Vec<Tagged>,
    /// Vias and their covers, which the model leaves out.
    pub vias: Vec<(Layer, Rect)>,
}

impl Electrodes {
    fn add(&mut self, layer: Layer, rect: Rect, net: Net) {
        self.shapes.push(Tagged { layer, rect, net });
    }

    fn on(&self, layer: Layer, net: Net) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|s| s.layer == layer && s.net == net)
            .map(|s| s.rect)
            .collect()
    }
}

// ------------------------------------------------------------------------------
// Cage
// ------------------------------------------------------------------------------

/// The outer electrode before it is checked.
#[derive(Clone, Debug)]
pub struct Cage {
    pub outline: Rect,
    pub ring: Vec<Rect>,
    pub floor: Vec<Rect>,
    pub roof: Vec<Rect>,
    pub via1: Vec<Rect>,
    pub via2: Vec<Rect>,
    pub exit: Option<Rect>,
}

/// A cage that passed every closed-cage rule. Only `Cage::close` makes one.
#[derive(Clone, Debug)]
pub struct ClosedCage {
    cage: Cage,
    report: CageReport,
}

impl ClosedCage {
    pub fn cage(&self) -> &Cage {
        &self.cage
    }

    pub fn report(&self) -> &CageReport {
        &self.report
    }
}

/// Evenly spread via centres along a segment, at no less than `pitch`.
fn via_positions(from: Nm, to: Nm, pitch: Nm) -> Vec<Nm> {
    let length = to - from;
    let steps = (length / (pitch + 25)).max(1);
    (0..steps)
        .map(|i| from + snap_down(((length as i128 * i as i128) / steps as i128) as Nm))
        .collect()
}

impl Cage {
    /// Ring, floor with one exit, roof and via rows around an outline.
    pub fn around(kit: &Kit, outline: Rect, ring_width: Nm, exit: Rect) -> Cage {
        let rules = kit.rules;
        let Rect { x0, y0, x1, y1 } = outline;
        let ring = vec![
            Rect::new(x0, y0, x1, y0 + ring_width),
            Rect::new(x0, y1 - ring_width, x1, y1),
            Rect::new(x0, y0 + ring_width, x0 + ring_width, y1 - ring_width),
            Rect::new(x1 - ring_width, y0 + ring_width, x1, y1 - ring_width),
        ];
        let floor = vec![
            Rect::new(x0, y0, x1, exit.y0),
            Rect::new(x0, exit.y1, x1, y1),
            Rect::new(x0, exit.y0, exit.x0, exit.y1),
            Rect::new(exit.x1, exit.y0, x1, exit.y1),
        ];
        let roof = vec![outline];
        // Via1 on the ring's centre line, corners included. Via2 sits further in
        // to keep its roof enclosure (m3.4), and its corner cuts move along the
        // ring so that two adjacent edges keep 0.085 um (via2.5) and met2 runs
        // 0.085 um past both ends in that direction (via2.4a).
        let mut via1 = Vec::new();
        let mut via2 = Vec::new();
        let size1 = rules.via1_size.value;
        let size2 = rules.via2_size.value;
        let inset2 = rules.met3_via2_enclosure.value + size2 / 2;
        let corner2 = rules.met2_via2_enclosure_end.value + size2 / 2 - inset2;
        for (cuts, size, pitch, inset, corner) in [
            (&mut via1, size1, size1 + rules.via1_space.value, ring_width / 2, 0),
            (&mut via2, size2, size2 + rules.via2_space.value, inset2, corner2),
        ] {
            let line = outline.grow(-inset);
            let mut centres = Vec::new();
            for x in via_positions(line.x0, line.x1, pitch) {
                centres.push((x, line.y0));
            }
            for y in via_positions(line.y0, line.y1, pitch) {
                centres.push((line.x1, y));
            }
            for x in via_positions(line.x0, line.x1, pitch) {
                centres.push((line.x1 - (x - line.x0), line.y1));
            }
            for y in via_positions(line.y0, line.y1, pitch) {
                centres.push((line.x0, line.y1 - (y - line.y0)));
            }
            for (x, y) in centres {
                let dx = if x == line.x0 { corner } else if x == line.x1 { -corner } else { 0 };
                let dy = if y == line.y0 { corner } else if y == line.y1 { -corner } else { 0 };
                let at_corner = dx != 0 && dy != 0;
                let x = if at_corner { x + dx } else { x };
                cuts.push(Rect::centred(x, y, size, size));
            }
        }
        Cage {
            outline,
            ring,
            floor,
            roof,
            via1,
            via2,
            exit: Some(exit),
        }
    }

    /// Checks the cage around an inner electrode and returns the only type a
    /// `Ficc` accepts.
    pub fn close(self, inner: &[Rect], fg_exit_met1: &[Rect]) -> Result<ClosedCage, CageFault> {
        let mut met2 = self.ring.clone();
        met2.extend_from_slice(inner);
        let mut met1 = self.floor.clone();
        met1.extend_from_slice(fg_exit_met1);
        let seed = inner.first().map(|r| r.centre()).unwrap_or(self.outline.centre());
        let shapes = CageShapes {
            met1,
            via1: self
                .via1
                .iter()
                .copied()
                .chain(fg_exit_met1.iter().map(|r| Rect::centred(r.centre().x, r.centre().y, 150, 150)))
                .collect(),
            met2,
            via2: self.via2.clone(),
            met3: self.roof.clone(),
            inner: seed,
        };
        let report = check::check_cage(&shapes, &CAGE_RULES)?;
        Ok(ClosedCage { cage: self, report })
    }
}

// ------------------------------------------------------------------------------
// FiCC
// ------------------------------------------------------------------------------

/// The memory element's capacitor: a fishbone in a closed cage.
#[derive(Clone, Debug)]
pub struct Ficc {
    pub size: FishboneSize,
    pub cage: ClosedCage,
    pub electrodes: Electrodes,
    /// Where the FG stack lands on the spine.
    pub exit_centre: (Nm, Nm),
}

/// The inner fishbone and outer ribs of a size, with the FG exit island.
fn fishbone(kit: &Kit, size: &FishboneSize, exit_y: Nm) -> (Electrodes, Rect, Rect) {
    let rules = kit.rules;
    let outline = size.outline();
    let mut e = Electrodes::default();
    let rw = size.ring_width;
    let (w, s) = (size.rib_width, size.rib_space);
    let cx = outline.width() / 2;
    let spine = Rect::new(
        cx - size.spine_width / 2,
        rw + s,
        cx + size.spine_width / 2,
        outline.y1 - rw - s,
    );
    e.add(Layer::Met2, spine, Net::Fg);
    let left_in = rw + s;
    let right_in = outline.x1 - rw - s;
    for k in 0..size.ribs {
        let y = rw + s + k as Nm * 2 * (w + s);
        e.add(Layer::Met2, Rect::new(left_in, y, spine.x0, y + w), Net::Fg);
        e.add(Layer::Met2, Rect::new(spine.x1, y, right_in, y + w), Net::Fg);
        if k + 1 < size.ribs {
            let yo = y + w + s;
            e.add(Layer::Met2, Rect::new(rw, yo, spine.x0 - s, yo + w), Net::Cg);
            e.add(Layer::Met2, Rect::new(spine.x1 + s, yo, outline.x1 - rw, yo + w), Net::Cg);
        }
    }

    // FG exit: via1 on the spine, met1 island, opening in the floor
    let island = Rect::new(
        cx - rules.mcon_size.value / 2 - rules.met1_mcon_enclosure_end.value,
        exit_y - rules.via1_size.value / 2 - rules.met1_via1_enclosure_end.value,
        cx + rules.mcon_size.value / 2 + rules.met1_mcon_enclosure_end.value,
        exit_y + rules.via1_size.value / 2 + rules.met1_via1_enclosure_end.value,
    );
    e.add(Layer::Met1, island, Net::Fg);
    e.vias.push((Layer::Via1, Rect::centred(cx, exit_y, rules.via1_size.value, rules.via1_size.value)));
    let opening = island.grow(rules.met1_wide_space.value);
    (e, island, opening)
}

fn add_cage(e: &mut Electrodes, c: &Cage) {
    for r in &c.ring {
        e.add(Layer::Met2, *r, Net::Cg);
    }
    for r in &c.floor {
        e.add(Layer::Met1, *r, Net::Cg);
    }
    for r in &c.roof {
        e.add(Layer::Met3, *r, Net::Cg);
    }
    for r in &c.via1 {
        e.vias.push((Layer::Via1, *r));
    }
    for r in &c.via2 {
        e.vias.push((Layer::Via2, *r));
    }
}

/// Fishbone and cage of a size without the closed-cage check, for searches.
pub fn unchecked_electrodes(kit: &Kit, size: &FishboneSize, exit_y: Nm) -> Electrodes {
    let (mut e, _, opening) = fishbone(kit, size, exit_y);
    add_cage(&mut e, &Cage::around(kit, size.outline(), size.ring_width, opening));
    e
}

impl Ficc {
    /// Builds the fishbone, cages it and closes the cage. `exit_y` is the height
    /// of the FG exit above the outline's bottom edge.
    pub fn build(kit: &Kit, size: FishboneSize, exit_y: Nm) -> Result<Ficc, CageFault> {
        let outline = size.outline();
        let (mut e, island, opening) = fishbone(kit, &size, exit_y);
        let cage = Cage::around(kit, outline, size.ring_width, opening);
        let inner = e.on(Layer::Met2, Net::Fg);
        let closed = cage.close(&inner, &[island])?;
        add_cage(&mut e, closed.cage());
        Ok(Ficc {
            size,
            cage: closed,
            electrodes: e,
            exit_centre: (outline.width() / 2, exit_y),
        })
    }

    pub fn predicted(&self, kit: &Kit, extra: &[Tagged]) -> CapTerms {
        let mut shapes = self.electrodes.shapes.clone();
        shapes.extend_from_slice(extra);
        model::coupling(kit.caps, &shapes, Net::Fg, Net::Cg)
    }
}

// ------------------------------------------------------------------------------
// Uncaged comb
// ------------------------------------------------------------------------------

/// Sizes of the uncaged interdigitated comb on met1 to met3, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CombSize {
    /// Fingers on met1 and met2 (odd, FG at both ends).
    pub fingers: usize,
    pub finger_length: Nm,
}

pub const COMB_BUS: Nm = 340;

impl CombSize {
    fn pitch12(&self) -> Nm {
        280
    }

    pub fn width(&self) -> Nm {
        self.fingers as Nm * self.pitch12() - 140
    }

    pub fn outline(&self) -> Rect {
        Rect::new(0, 0, self.width(), self.finger_length + 2 * COMB_BUS)
    }
}

/// Fingers of both nets on met1, met2 and met3 between a CG bus at the bottom
/// and an FG bus at the top, FG fingers at both ends of every layer.
pub fn comb(kit: &Kit, size: CombSize) -> Electrodes {
    let rules = kit.rules;
    let mut e = Electrodes::default();
    let outline = size.outline();
    let bottom = Rect::new(0, 0, outline.x1, COMB_BUS);
    let top = Rect::new(0, outline.y1 - COMB_BUS, outline.x1, outline.y1);
    for layer in [Layer::Met1, Layer::Met2, Layer::Met3] {
        e.add(layer, bottom, Net::Cg);
        e.add(layer, top, Net::Fg);
    }
    let (y0, y1) = (COMB_BUS, outline.y1 - COMB_BUS);
    for layer in [Layer::Met1, Layer::Met2] {
        let gap = 140;
        for i in 0..size.fingers {
            let x = i as Nm * size.pitch12();
            if i % 2 == 0 {
                e.add(layer, Rect::new(x, y0 + gap, x + 140, y1), Net::Fg);
            } else {
                e.add(layer, Rect::new(x, y0, x + 140, y1 - gap), Net::Cg);
            }
        }
    }
    let m3_pitch = rules.met3_width.value + rules.met3_space.value;
    let m3_count = {
        let n = ((outline.x1 - rules.met3_width.value) / m3_pitch + 1) as usize;
        if n % 2 == 0 { n - 1 } else { n }
    };
    let gap3 = rules.met3_wide_space.value;
    for i in 0..m3_count {
        let x = i as Nm * m3_pitch;
        let r = if i % 2 == 0 {
            (Rect::new(x, y0 + gap3, x + rules.met3_width.value, y1), Net::Fg)
        } else {
            (Rect::new(x, y0, x + rules.met3_width.value, y1 - gap3), Net::Cg)
        };
        e.add(Layer::Met3, r.0, r.1);
    }

    // Vias along both buses
    for bus in [bottom, top] {
        let cy = bus.centre().y;
        let p1 = rules.via1_size.value + rules.via1_space.value;
        for x in via_positions(bus.x0 + 200, bus.x1 - 200, p1) {
            e.vias.push((Layer::Via1, Rect::centred(x, cy, 150, 150)));
        }
        let p2 = rules.via2_size.value + rules.via2_space.value;
        for x in via_positions(bus.x0 + 200, bus.x1 - 200, p2) {
            e.vias.push((Layer::Via2, Rect::centred(x, cy, 200, 200)));
        }
    }
    e
}

pub fn comb_predicted(kit: &Kit, e: &Electrodes, extra: &[Tagged]) -> CapTerms {
    let mut shapes = e.shapes.clone();
    shapes.extend_from_slice(extra);
    model::coupling(kit.caps, &shapes, Net::Fg, Net::Cg)
}

// ------------------------------------------------------------------------------
// FG transistor under the electrodes
// ------------------------------------------------------------------------------

/// Where the transistor's terminals come out below the structure.
#[derive(Clone, Debug)]
pub struct Terminals {
    pub drain: Rect,
    pub source: Rect,
    pub body: Rect,
    /// FG-net shapes below met1 (li1 pad, poly) for the model.
    pub fg_low: Vec<Tagged>,
}

/// Places the FG transistor so that its gate contact lies under (gx, gy), runs
/// its source and drain on li1 down past `bottom` (the structure's lower edge)
/// to met1 pads, and draws a substrate tap below them.
pub fn fg_transistor(kit: &Kit, cell: &mut Cell, size: MosSize, gx: Nm, gy: Nm, bottom: Nm) -> Result<Terminals, String> {
    let rules = kit.rules;
    let m: MosLayout = device::nfet_g5v0d10v5(kit, size)?;
    let pad = m.gate_pads[0];
    let pc = pad.centre();
    let (dx, dy) = (gx - pc.x, gy - pc.y);
    let dx = snap_down(dx);
    let dy = snap_down(dy);
    cell.merge(&m.cell, dx, dy);
    device::mcon_stack(kit, cell, pc.x + dx, pc.y + dy);

    // Terminal pads below the structure
    let pad_top = bottom - rules.met1_wide_space.value;
    let pad_size = 400;
    let mut pads = Vec::new();
    for strip in [m.sources[0], m.drains[0]] {
        let s = strip.shift(dx, dy);
        let cx = s.centre().x;
        let m1 = Rect::new(cx - pad_size / 2, pad_top - pad_size, cx + pad_size / 2, pad_top);
        cell.add(Layer::Li1, Rect::new(s.x0, m1.y0, s.x1, s.y1));
        cell.add(Layer::Li1, Rect::new(cx - 85, m1.y0, cx + 85, m1.y1));
        device::mcon_stack(kit, cell, cx, m1.centre().y);
        cell.add(Layer::Met1, m1);
        pads.push(m1);
    }

    // Substrate tap and the thick-oxide, implant layers
    let diff = m.diff.shift(dx, dy);
    let tap_top = pads[0].y0 - 400;
    let tap = Rect::new(pads[0].x0 - 200, tap_top - 410, pads[1].x1 + 200, tap_top);
    let (tap_cell, tap_li) = device::ptap(kit, tap)?;
    cell.merge(&tap_cell, 0, 0);
    let tc = tap_li.centre();
    let body = Rect::new(tc.x - pad_size / 2, tap.y0 - 100, tc.x + pad_size / 2, tap.y1 + 100);
    device::mcon_stack(kit, cell, tc.x, tc.y);
    cell.add(Layer::Met1, body);
    cell.add(Layer::Psdm, tap.grow(rules.implant_diff_enclosure.value));
    let core = m.core.shift(dx, dy).union(&tap);
    cell.add(Layer::Hvi, core.grow(rules.hvi_diff_enclosure.value).union(&diff.grow(rules.hvntm_diff_enclosure.value + 100)));

    let mut fg_low = Vec::new();
    for s in m.cell.shapes.iter() {
        if s.layer == Layer::Poly || (s.layer == Layer::Li1 && s.rect == pad) {
            fg_low.push(Tagged { layer: s.layer, rect: s.rect.shift(dx, dy), net: Net::Fg });
        }
    }
    Ok(Terminals {
        drain: pads[1],
        source: pads[0],
        body,
        fg_low,
    })
}

// ------------------------------------------------------------------------------
// Cells
// ------------------------------------------------------------------------------

pub const FG_SIZE: MosSize = MosSize { w: 1000, l: 800, fingers: 1 };

/// A drawn cell with its schematic and what the model predicts of it.
#[derive(Clone, Debug)]
pub struct Built {
    pub cell: Cell,
    pub schematic: Subckt,
    pub c_fg_cg: CapTerms,
    pub c_fg_agg: Option<CapTerms>,
}

fn draw_electrodes(cell: &mut Cell, e: &Electrodes) {
    for s in &e.shapes {
        cell.add(s.layer, s.rect);
    }
    for (layer, cut) in &e.vias {
        cell.add(*layer, *cut);
    }
}

fn fg_schematic(name: &str, ports: &[&str]) -> Subckt {
    let mut sc = Subckt::new(name, ports);
    sc.add(Device::Mos(device::mos_device(
        "MF",
        MosModel::Nfet5v,
        FG_SIZE,
        ["D", "FG", "S", "VSS"],
    )));
    sc
}

/// Exit height that puts the whole FG transistor under the cage.
pub fn exit_height(size: &FishboneSize) -> Nm {
    size.ring_width + size.rib_space + FG_SIZE.w + 650
}

/// The memory element: FiCC with its FG transistor under the cage.
pub fn ficc_cell(kit: &Kit, name: &str, ficc: &Ficc) -> Result<Built, String> {
    let mut cell = Cell::new(name);
    draw_electrodes(&mut cell, &ficc.electrodes);
    let (gx, gy) = ficc.exit_centre;
    let outline = ficc.size.outline();
    let t = fg_transistor(kit, &mut cell, FG_SIZE, gx, gy, outline.y0)?;
    let spine = ficc.electrodes.on(Layer::Met2, Net::Fg)[0];
    let fg_pin = Rect::new(spine.x0, spine.y1 - 300, spine.x1, spine.y1);
    cell.pin("FG", Layer::Met2, fg_pin);
    cell.pin("CG", Layer::Met3, Rect::new(outline.x1 - 600, outline.y1 - 600, outline.x1 - 100, outline.y1 - 100));
    cell.pin("D", Layer::Met1, t.drain);
    cell.pin("S", Layer::Met1, t.source);
    cell.pin("VSS", Layer::Met1, t.body);
    let c = ficc.predicted(kit, &t.fg_low);
    Ok(Built {
        cell,
        schematic: fg_schematic(name, &["FG", "CG", "D", "S", "VSS"]),
        c_fg_cg: c,
        c_fg_agg: None,
    })
}

/// A met1 to met3 aggressor stack along the left edge of an outline, each
/// layer at its own minimum space from what faces it.
pub fn aggressor(kit: &Kit, cell: &mut Cell, span: (Nm, Nm), spaces: [Nm; 3]) -> Vec<Tagged> {
    let rules = kit.rules;
    let outer = -1000;
    let layers = [Layer::Met1, Layer::Met2, Layer::Met3];
    let mut tagged = Vec::new();
    for (layer, space) in layers.iter().zip(spaces) {
        let r = Rect::new(outer, span.0, -space, span.1);
        cell.add(*layer, r);
        tagged.push(Tagged { layer: *layer, rect: r, net: Net::Agg });
    }
    let x = -700;
    let p = 1000;
    let mut y = span.0 + 300;
    while y + 300 <= span.1 {
        cell.add(Layer::Via1, Rect::centred(x, y, rules.via1_size.value, rules.via1_size.value));
        cell.add(Layer::Via2, Rect::centred(x, y, rules.via2_size.value, rules.via2_size.value));
        y += p;
    }
    cell.pin("AGG", Layer::Met3, Rect::new(outer, span.0, -rules.met3_wide_space.value, span.0 + 500));
    tagged
}

pub fn ficc_probe_cell(kit: &Kit, name: &str, ficc: &Ficc) -> Result<Built, String> {
    let mut built = ficc_cell(kit, name, ficc)?;
    let rules = kit.rules;
    let outline = ficc.size.outline();
    let agg = aggressor(
        kit,
        &mut built.cell,
        (outline.y0, outline.y1),
        [rules.met1_wide_space.value, rules.met2_space.value, rules.met3_wide_space.value],
    );
    let mut shapes = ficc.electrodes.shapes.clone();
    shapes.extend(agg);
    built.c_fg_agg = Some(model::coupling(kit.caps, &shapes, Net::Fg, Net::Agg));
    built.schematic = fg_schematic(name, &["FG", "CG", "D", "S", "VSS", "AGG"]);
    Ok(built)
}

pub fn comb_probe_cell(kit: &Kit, name: &str, size: CombSize) -> Result<Built, String> {
    let rules = kit.rules;
    let e = comb(kit, size);
    let mut cell = Cell::new(name);
    draw_electrodes(&mut cell, &e);
    let outline = size.outline();
    let gx = snap_down(outline.width() / 2 / 280 * 280 + 70);
    let gy = outline.y1 - COMB_BUS / 2;
    let t = fg_transistor(kit, &mut cell, FG_SIZE, gx, gy, outline.y0)?;
    let agg = aggressor(
        kit,
        &mut cell,
        (outline.y0, outline.y1),
        [rules.met1_space.value, rules.met2_space.value, rules.met3_space.value],
    );
    let top = Rect::new(0, outline.y1 - COMB_BUS, outline.x1, outline.y1);
    cell.pin("FG", Layer::Met2, Rect::new(top.x1 - 500, top.y0, top.x1 - 100, top.y1));
    cell.pin("CG", Layer::Met3, Rect::new(outline.x1 - 500, 0, outline.x1 - 100, COMB_BUS));
    cell.pin("D", Layer::Met1, t.drain);
    cell.pin("S", Layer::Met1, t.source);
    cell.pin("VSS", Layer::Met1, t.body);
    let c = comb_predicted(kit, &e, &t.fg_low);
    let mut shapes = e.shapes.clone();
    shapes.extend(agg);
    let c_agg = model::coupling(kit.caps, &shapes, Net::Fg, Net::Agg);
    Ok(Built {
        cell,
        schematic: fg_schematic(name, &["FG", "CG", "D", "S", "VSS", "AGG"]),
        c_fg_cg: c,
        c_fg_agg: Some(c_agg),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    fn parts() -> (Kit, FishboneSize, Electrodes, Rect, Cage) {
        let kit = kit::by_name("sky130A").unwrap();
        let size = FishboneSize::new(8, 2000);
        let (e, island, opening) = fishbone(&kit, &size, exit_height(&size));
        let cage = Cage::around(&kit, size.outline(), size.ring_width, opening);
        (kit, size, e, island, cage)
    }

    fn close(e: &Electrodes, island: Rect, cage: Cage) -> Result<ClosedCage, CageFault> {
        cage.close(&e.on(Layer::Met2, Net::Fg), &[island])
    }

    #[test]
    fn closes_a_drawn_cage() {
        let (_, _, e, island, cage) = parts();
        assert!(close(&e, island, cage).is_ok());
    }

    #[test]
    fn refuses_a_missing_via() {
        let (_, _, e, island, mut cage) = parts();
        let middle = cage.via1.len() / 2;
        cage.via1.remove(middle);
        let fault = close(&e, island, cage).unwrap_err();
        assert!(fault.what.contains("via1 row has a gap"), "{}", fault);
    }

    #[test]
    fn refuses_an_open_ring() {
        let (_, _, e, island, mut cage) = parts();
        let left = cage.ring[2];
        let cut = left.centre().y;
        cage.ring[2] = Rect::new(left.x0, left.y0, left.x1, cut);
        cage.ring.push(Rect::new(left.x0, cut + 5, left.x1, left.y1));
        let fault = close(&e, island, cage).unwrap_err();
        assert!(fault.what.contains("ring is open"), "{}", fault);
    }

    #[test]
    fn refuses_a_second_opening_and_a_short_roof() {
        let (_, size, e, island, mut cage) = parts();
        let floor = cage.floor[1];
        let hole = Rect::new(floor.x0 + 1000, floor.y1 - 1500, floor.x0 + 1500, floor.y1 - 1000);
        cage.floor[1] = Rect::new(floor.x0, floor.y0, floor.x1, hole.y0);
        cage.floor.push(Rect::new(floor.x0, hole.y1, floor.x1, floor.y1));
        cage.floor.push(Rect::new(floor.x0, hole.y0, hole.x0, hole.y1));
        cage.floor.push(Rect::new(hole.x1, hole.y0, floor.x1, hole.y1));
        let fault = close(&e, island, cage).unwrap_err();
        assert!(fault.what.contains("opening other than the FG exit"), "{}", fault);

        let (_, _, e, island, mut cage) = parts();
        let o = size.outline();
        cage.roof = vec![Rect::new(o.x0 + size.ring_width + 5, o.y0, o.x1, o.y1)];
        let fault = close(&e, island, cage).unwrap_err();
        assert!(fault.what.contains("roof does not cover"), "{}", fault);
    }
}
