// ------------------------------------------------------------------------------
// pair.rs : complementary FiCC cell of one bit
// ------------------------------------------------------------------------------

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{mos_device, transistor, via1_stack, MosSize, NWELL_NDIFF_SPACE, NWELL_PDIFF_ENCLOSURE};
use crate::ficc::{ficc_cell, Built, Ficc, FG_SIZE};
use crate::geom::{bbox, snap_up, Nm, Point, Rect, GRID};
use crate::kit::sky130a::Rule;
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

pub const PORTS: [&str; 17] = [
    "D", "D_B", "WE", "WE_B", "SG", "SG_B", "RE", "SL", "CG", "RBL", "RBL_B", "DA", "DB", "SA", "SB", "VDD", "VSS",
];

/// Nets that run from edge to edge and join by abutment.
pub const SHARED: [&str; 9] = ["CG", "SL", "WE", "WE_B", "SG", "SG_B", "RE", "VDD", "VSS"];

/// Side A's name of each per-bit net and its mirror image on side B.
const MIRRORED: [(&str, &str); 5] = [("D", "D_B"), ("RBL", "RBL_B"), ("DA", "DB"), ("SA", "SB"), ("FGA", "FGB")];

/// The net that side B holds where side A holds `net`, and back.
pub fn mirror_net(net: &str) -> &str {
    for (a, b) in MIRRORED {
        if net == a {
            return b;
        }
        if net == b {
            return a;
        }
    }
    net
}

/// Nets of one side: A holds the bit, B its complement.
struct Side {
    suffix: &'static str,
    data: &'static str,
    drain: &'static str,
    source: &'static str,
    bit_line: &'static str,
    fg: &'static str,
}

const SIDES: [Side; 2] = [
    Side { suffix: "A", data: "D", drain: "DA", source: "SA", bit_line: "RBL", fg: "FGA" },
    Side { suffix: "B", data: "D_B", drain: "DB", source: "SB", bit_line: "RBL_B", fg: "FGB" },
];

/// One thin device of side A's row: the gate net and the nets of its left
/// (source) and right (drain) terminals.
struct Slot {
    model: MosModel,
    gate: &'static str,
    left: &'static str,
    right: &'static str,
}

/// Side A's row from the cell edge to the centre line: the read transistor,
/// the NMOS of the write and source gates, then their PMOS in the n-well that
/// the two sides share.
const ROW: [Slot; 5] = [
    Slot { model: MosModel::Nfet1v8, gate: "RE", left: "DA", right: "RBL" },
    Slot { model: MosModel::Nfet1v8, gate: "WE", left: "DA", right: "D" },
    Slot { model: MosModel::Nfet1v8, gate: "SG", left: "SA", right: "SL" },
    Slot { model: MosModel::Pfet1v8, gate: "WE_B", left: "DA", right: "D" },
    Slot { model: MosModel::Pfet1v8, gate: "SG_B", left: "SA", right: "SL" },
];

/// Met3 levels under the cages from the top. SA, DA and D are per-bit
/// tracks that stop short of the centre line, and the others run edge to edge.
/// The order keeps every terminal's via1 clear of its track's via2.
const LEVELS: [&str; 9] = ["SG", "SA", "DA", "RE", "WE", "SG_B", "WE_B", "SL", "D"];

/// Side A's nets that leave the bottom edge on met2.
const CROSSING: [&str; 2] = ["RBL", "D"];

/// The n-well space, which the kit's table leaves out.
const NWELL_SPACE: Rule = Rule { name: "nwell.2a", value: 1270 };

/// Height of the met2 pins at the bottom edge.
const PIN_HEIGHT: Nm = 300;

/// Height of the CG pin along the top of the roof.
const CG_PIN_HEIGHT: Nm = 500;

// ------------------------------------------------------------------------------
// Floor plan
// ------------------------------------------------------------------------------

/// Where the pair meets its neighbours in the row and the periphery below.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Floor {
    /// Bit pitch: the cell spans x = 0 to `pitch` and repeats at it.
    pub pitch: Nm,
    /// y of the bottom edge, on which the periphery abuts.
    pub bottom: Nm,
    pub top: Nm,
    /// RBL and RBL_B cross the bottom edge at pitch / 2 - and + `bitline`.
    pub bitline: Nm,
    /// D and D_B cross it at pitch / 2 - and + `data`.
    pub data: Nm,
}

impl Floor {
    pub fn centre(&self) -> Nm {
        self.pitch / 2
    }

    pub fn height(&self) -> Nm {
        self.top - self.bottom
    }

    pub fn area_um2(&self) -> f64 {
        self.pitch as f64 * self.height() as f64 * 1e-6
    }

    /// x of a per-bit net's met2 at the bottom edge.
    pub fn crossing(&self, net: &str) -> Option<Nm> {
        crossing_x(self.centre(), self.bitline, self.data, net)
    }
}

/// x of a per-bit net that crosses between the pair and the periphery: side A
/// left of the centre line, side B right of it.
pub fn crossing_x(centre: Nm, bitline: Nm, data: Nm, net: &str) -> Option<Nm> {
    match net {
        "RBL" => Some(centre - bitline),
        "RBL_B" => Some(centre + bitline),
        "D" => Some(centre - data),
        "D_B" => Some(centre + data),
        _ => None,
    }
}

/// The drawn pair with its floor plan.
#[derive(Clone, Debug)]
pub struct Pair {
    pub built: Built,
    pub floor: Floor,
}

// ------------------------------------------------------------------------------
// Stubs
// ------------------------------------------------------------------------------

/// Track and cut-cover sizes, from the kit's rules.
#[derive(Clone, Copy, Debug)]
struct Routing {
    /// Track height: a via2 with its met3 enclosure.
    track: Nm,
    pitch: Nm,
    stub: Nm,
    space: Nm,
    /// met2 over a via1 and under a via2, as (x, y).
    via1_cover: (Nm, Nm),
    via2_cover: (Nm, Nm),
    /// Via1 to via2 on one stub, for their covers to keep the met2 space.
    rise: Nm,
    /// Centres of two covers side by side.
    column: Nm,
}

impl Routing {
    fn of(kit: &Kit) -> Routing {
        let r = kit.rules;
        let track = (r.via2_size.value + 2 * r.met3_via2_enclosure.value).max(r.met3_width.value);
        let via1_cover = (
            r.via1_size.value + 2 * r.met2_via1_enclosure.value,
            r.via1_size.value + 2 * r.met2_via1_enclosure_end.value,
        );
        let via2_cover = (
            r.via2_size.value + 2 * r.met2_via2_enclosure.value,
            r.via2_size.value + 2 * r.met2_via2_enclosure_end.value,
        );
        let space = r.met2_space.value;
        Routing {
            track,
            pitch: track + r.met3_space.value,
            stub: r.met2_width.value,
            space,
            via1_cover,
            via2_cover,
            rise: via1_cover.1 / 2 + via2_cover.1 / 2 + space,
            column: via1_cover.0.max(via2_cover.0) + space,
        }
    }
}

/// A vertical met2 run from a terminal to `to`: a track, where a via2 lands,
/// or the bottom edge. A run that starts on met1 gets a via1 there.
#[derive(Clone, Copy, Debug)]
struct Stub {
    net: &'static str,
    at: Point,
    on_met1: bool,
    to: Nm,
    via2: bool,
}

impl Stub {
    fn met2(&self, routing: &Routing) -> Vec<Rect> {
        let Point { x, y } = self.at;
        let half = routing.stub / 2;
        let mut out = vec![Rect::new(x - half, y.min(self.to), x + half, y.max(self.to))];
        if self.via2 {
            out.push(Rect::centred(x, self.to, routing.via2_cover.0, routing.via2_cover.1));
        }
        if self.on_met1 {
            out.push(Rect::centred(x, y, routing.via1_cover.0, routing.via1_cover.1));
        }
        out
    }

    fn mirrored(&self, pitch: Nm) -> Stub {
        Stub {
            net: mirror_net(self.net),
            at: Point::new(pitch - self.at.x, self.at.y),
            ..*self
        }
    }

    fn draw(&self, kit: &Kit, cell: &mut Cell, routing: &Routing) {
        let Point { x, y } = self.at;
        if self.on_met1 {
            via1_stack(kit, cell, x, y);
        }
        if self.via2 {
            let cut = kit.rules.via2_size.value;
            cell.add(Layer::Via2, Rect::centred(x, self.to, cut, cut));
        }
        cell.add_all(Layer::Met2, self.met2(routing));
    }
}

/// Edge distance of two rectangles along the axis that parts them most;
/// zero or less where they touch.
fn apart(a: &Rect, b: &Rect) -> Nm {
    (a.x0 - b.x1).max(b.x0 - a.x1).max(a.y0 - b.y1).max(b.y0 - a.y1)
}

/// Whether two stubs come closer than the met2 space. Stubs of one net may
/// only meet in one column, where they are one run.
fn clash(routing: &Routing, a: &Stub, b: &Stub) -> bool {
    if a.net == b.net && a.at.x == b.at.x {
        return false;
    }
    let ma = a.met2(routing);
    let mb = b.met2(routing);
    ma.iter().any(|ra| mb.iter().any(|rb| apart(ra, rb) < routing.space))
}

/// A via1 place at `x` on a met1 terminal, the terminal drawn on along x to
/// cover it.
fn via_on(kit: &Kit, cell: &mut Cell, terminal: Rect, x: Nm) -> (Point, Rect) {
    let half = kit.rules.via1_size.value / 2 + kit.rules.met1_via1_enclosure_end.value;
    let drawn = Rect::new(terminal.x0.min(x - half), terminal.y0, terminal.x1.max(x + half), terminal.y1);
    cell.add(Layer::Met1, drawn);
    (Point::new(x, terminal.centre().y), drawn)
}

// ------------------------------------------------------------------------------
// Row of thin devices
// ------------------------------------------------------------------------------

/// A thin transistor in its place in the row.
struct Placed {
    cell: Cell,
    /// Via1 places on the left terminal, the gate and the right terminal.
    places: [Point; 3],
    body: Rect,
}

/// Draws a transistor with its diffusion's lower left corner at (x, y). A
/// flipped one is mirrored about its diffusion's centre line, its tap on top
/// and its gate pad below.
fn placed(kit: &Kit, routing: &Routing, model: MosModel, size: MosSize, x: Nm, y: Nm, flip: bool) -> Result<Placed, String> {
    let mut t = transistor(kit, model, size)?;
    let gate_x = t.gate.centre().x;
    let left_x = t.source.centre().x.min(gate_x - routing.column);
    let right_x = (t.drain.x1 - t.drain.height() / 2).max(gate_x + routing.column);
    let (left, _) = via_on(kit, &mut t.cell, t.source, left_x);
    let (right, _) = via_on(kit, &mut t.cell, t.drain, right_x);

    let axis = t.device.diff.y0 + t.device.diff.y1;
    let rect = |r: &Rect| {
        let r = if flip { Rect::new(r.x0, axis - r.y1, r.x1, axis - r.y0) } else { *r };
        r.shift(x, y)
    };
    let point = |p: Point| Point::new(p.x + x, if flip { axis - p.y } else { p.y } + y);
    let mut cell = Cell::new(&t.cell.name);
    for s in &t.cell.shapes {
        cell.add(s.layer, rect(&s.rect));
    }
    Ok(Placed {
        cell,
        places: [point(left), point(t.gate.centre()), point(right)],
        body: rect(&t.body),
    })
}

fn lowest(cell: &Cell, layer: Layer) -> Option<Nm> {
    cell.on(layer).map(|r| r.y0).min()
}

fn highest(cell: &Cell, layer: Layer) -> Option<Nm> {
    cell.on(layer).map(|r| r.y1).max()
}

// ------------------------------------------------------------------------------
// Cell
// ------------------------------------------------------------------------------

pub fn schematic(thin: MosSize) -> Subckt {
    let mut sc = Subckt::new("nvpair", &PORTS);
    for side in &SIDES {
        let devices = [
            ("MF", MosModel::Nfet5v, FG_SIZE, [side.drain, side.fg, side.source, "VSS"]),
            ("MWN", MosModel::Nfet1v8, thin, [side.drain, "WE", side.data, "VSS"]),
            ("MWP", MosModel::Pfet1v8, thin, [side.drain, "WE_B", side.data, "VDD"]),
            ("MSN", MosModel::Nfet1v8, thin, ["SL", "SG", side.source, "VSS"]),
            ("MSP", MosModel::Pfet1v8, thin, ["SL", "SG_B", side.source, "VDD"]),
            ("MR", MosModel::Nfet1v8, thin, [side.bit_line, "RE", side.drain, "VSS"]),
        ];
        for (name, model, size, pins) in devices {
            sc.add(Device::Mos(mos_device(&format!("{}{}", name, side.suffix), model, size, pins)));
        }
    }
    sc
}

fn pin_of(built: &Built, net: &str) -> Result<Rect, String> {
    built
        .cell
        .pins
        .iter()
        .find(|p| p.net == net)
        .map(|p| p.rect)
        .ok_or_else(|| format!("the element has no {} pin", net))
}

/// A cell mirrored about x = pitch / 2, its per-bit nets renamed to the other side's.
fn mirrored(cell: &Cell, pitch: Nm) -> Cell {
    let flip = |r: &Rect| Rect::new(pitch - r.x1, r.y0, pitch - r.x0, r.y1);
    let mut out = Cell::new(&cell.name);
    for s in &cell.shapes {
        out.add(s.layer, flip(&s.rect));
    }
    for p in &cell.pins {
        out.pin(mirror_net(&p.net), p.layer, flip(&p.rect));
    }
    for l in &cell.labels {
        out.label(mirror_net(&l.net), l.layer, Point::new(pitch - l.at.x, l.at.y));
    }
    out
}

/// The complementary pair of one bit, without its sense amplifier, drawn to
/// tile at its pitch.
///
/// Element B is the mirror image of element A about the centre line, and so
/// is everything under it. The cages sit on top, CG joined on met1 to met3
/// between them and at both edges. Under them lies one row of thin devices
/// per side: the NMOS flipped, their taps under the FG taps on the VSS rail,
/// the PMOS of both sides in one n-well at the centre over the VDD rail.
/// Every terminal reaches its met3 track on a vertical met2 stub. Shared
/// tracks and both rails run edge to edge, per-bit tracks stop short of the
/// centre line, and RBL and D run on down to the bottom edge.
pub fn layout(kit: &Kit, ficc: &Ficc, thin: MosSize) -> Result<Pair, String> {
    let rules = kit.rules;
    let routing = Routing::of(kit);
    let element = ficc_cell(kit, "ficc", ficc)?;
    let outline = ficc.size.outline();
    let hvi_bottom = lowest(&element.cell, Layer::Hvi).ok_or("the element has no thick-oxide marker")?;

    // Devices at the origin, to measure
    let probe_n = placed(kit, &routing, MosModel::Nfet1v8, thin, 0, 0, true)?;
    let probe_p = placed(kit, &routing, MosModel::Pfet1v8, thin, 0, 0, false)?;
    let diff = bbox(probe_n.cell.on(Layer::Diff)).ok_or("a transistor has diffusion")?;
    let width = diff.width();
    let step = width + rules.diff_tap_space_mv.value;
    let np_gap = NWELL_NDIFF_SPACE.value + NWELL_PDIFF_ENCLOSURE.value;

    // Pitch: two cages with the via2 space between their columns, or the row
    let cage_inset = rules.met3_via2_enclosure.value + rules.via2_size.value / 2;
    let cage_gap = (rules.via2_space.value + rules.via2_size.value - 2 * cage_inset).max(0);
    let edge = rules.implant_space.value / 2 + rules.implant_diff_enclosure.value;
    let centre_gap = rules.diff_tap_space_mv.value / 2;
    let nmos = ROW.iter().filter(|s| s.model == MosModel::Nfet1v8).count() as Nm;
    let pmos = ROW.len() as Nm - nmos;
    let row_half = edge + nmos * step - rules.diff_tap_space_mv.value + np_gap + pmos * step - rules.diff_tap_space_mv.value + centre_gap;
    // An even number of grid steps puts the centre line on the grid.
    let least = (2 * (outline.width() + cage_gap)).max(2 * row_half);
    let pitch = (least + 2 * GRID - 1) / (2 * GRID) * (2 * GRID);
    let centre = pitch / 2;
    let element_x = centre - cage_gap / 2 - outline.width();

    // Heights: the NMOS taps clear of the FG thick-oxide marker, the n-well
    // and the lowest track clear of the bottom edge
    let bottom: Nm = 0;
    let tap_top = highest(&probe_n.cell, Layer::Tap).ok_or("a transistor has a tap")?;
    let row_depth = tap_top + rules.hvi_diff_enclosure.value - hvi_bottom;
    let well_bottom = lowest(&probe_p.cell, Layer::Nwell).ok_or("a pfet has an n-well")?;
    let roof_clear = rules.met3_wide_space.value + routing.track / 2;
    // Half the wide-metal space at the bottom edge, for the periphery's wide
    // metal below.
    let ladder = roof_clear + (LEVELS.len() as Nm - 1) * routing.pitch + routing.track / 2 + rules.met3_wide_space.value / 2;
    let well_room = NWELL_SPACE.value / 2 - well_bottom + row_depth;
    let cage_y = snap_up(bottom + ladder.max(well_room));
    let row_y = cage_y - row_depth;
    let top = cage_y + outline.height();
    let level_y = |net: &str| {
        LEVELS
            .iter()
            .position(|n| *n == net)
            .map(|k| cage_y - roof_clear - k as Nm * routing.pitch)
    };

    // Row of side A
    let mut half = Cell::new("half");
    let mut xs = Vec::new();
    for k in 0..nmos {
        xs.push(edge + k * step);
    }
    let last_p = centre - centre_gap - width;
    for k in (0..pmos).rev() {
        xs.push(last_p - k * step);
    }
    let n_right = xs[nmos as usize - 1] + width;
    if xs[nmos as usize] - n_right < np_gap {
        return Err(format!("the row of {} nm devices does not fit a pitch of {} nm", width, pitch));
    }
    let mut devices = Vec::new();
    for (slot, x) in ROW.iter().zip(&xs) {
        let flip = slot.model == MosModel::Nfet1v8;
        let d = placed(kit, &routing, slot.model, thin, *x, row_y, flip)?;
        half.merge(&d.cell, 0, 0);
        devices.push(d);
    }

    // Implants of each group as one, and the n-well on to the centre line
    let group = |nfet: bool, layer: Layer| {
        bbox(
            ROW.iter()
                .zip(&devices)
                .filter(|(s, _)| (s.model == MosModel::Nfet1v8) == nfet)
                .flat_map(|(_, d)| d.cell.on(layer).copied().collect::<Vec<_>>())
                .collect::<Vec<_>>()
                .iter(),
        )
    };
    for layer in [Layer::Nsdm, Layer::Psdm] {
        if let Some(r) = group(true, layer) {
            half.add(layer, r);
        }
    }
    for layer in [Layer::Nsdm, Layer::Psdm, Layer::Nwell] {
        if let Some(r) = group(false, layer) {
            half.add(layer, Rect::new(r.x0, r.y0, centre, r.y1));
        }
    }

    // Element A
    let bare = Cell {
        pins: Vec::new(),
        ..element.cell.clone()
    };
    half.merge(&bare, element_x, cage_y);
    let fg_pin = pin_of(&element, "FG")?.shift(element_x, cage_y);
    half.label("FGA", Layer::Met2, fg_pin.centre());

    // The NMOS tap implant joins the FG tap's where they would face closer
    // than the implant space.
    let tap_implant = group(true, Layer::Psdm).ok_or("the NMOS have a tap implant")?;
    let fg_implant = element
        .cell
        .on(Layer::Psdm)
        .map(|r| r.shift(element_x, cage_y))
        .min_by_key(|r| r.y0)
        .ok_or("the element has a tap implant")?;
    let overlap = (tap_implant.x0.max(fg_implant.x0), tap_implant.x1.min(fg_implant.x1));
    let facing = fg_implant.y0 - tap_implant.y1;
    if overlap.0 < overlap.1 && facing > 0 && facing < rules.implant_space.value {
        half.add(Layer::Psdm, Rect::new(overlap.0, tap_implant.y1, overlap.1, fg_implant.y0));
    }

    // Rails from the body rails of each kind
    let vss_band = bbox(ROW.iter().zip(&devices).filter(|(s, _)| s.model == MosModel::Nfet1v8).map(|(_, d)| &d.body))
        .ok_or("the NMOS have body rails")?;
    let vdd_band = bbox(ROW.iter().zip(&devices).filter(|(s, _)| s.model != MosModel::Nfet1v8).map(|(_, d)| &d.body))
        .ok_or("the PMOS have body rails")?;
    let vss_rail = Rect::new(0, vss_band.y0, pitch, vss_band.y1);
    let vdd_rail = Rect::new(0, vdd_band.y0, pitch, vdd_band.y1);
    let vss_pad = pin_of(&element, "VSS")?.shift(element_x, cage_y);
    if vss_pad.y0 > vss_rail.y1 {
        half.add(Layer::Met1, Rect::new(vss_pad.x0, vss_rail.y1, vss_pad.x1, vss_pad.y0));
    }

    // Stubs of the row, and a run to the bottom edge from the lowest terminal
    // of each net that crosses it
    let mut stubs = Vec::new();
    let terminals: Vec<(&'static str, Point)> = ROW
        .iter()
        .zip(&devices)
        .flat_map(|(slot, d)| [(slot.left, d.places[0]), (slot.gate, d.places[1]), (slot.right, d.places[2])])
        .collect();
    for (net, at) in &terminals {
        if let Some(y) = level_y(net) {
            stubs.push(Stub { net, at: *at, on_met1: true, to: y, via2: true });
        }
    }
    for net in CROSSING {
        let at = terminals
            .iter()
            .filter(|(n, _)| *n == net)
            .map(|(_, at)| *at)
            .min_by_key(|at| at.y)
            .ok_or_else(|| format!("no terminal of {} in the row", net))?;
        stubs.push(Stub { net, at, on_met1: true, to: bottom, via2: false });
    }

    // Element pads, each drawn on along met1 to its net's nearest column
    let mut pads = Vec::new();
    for (net, pad) in [("SA", pin_of(&element, "S")?), ("DA", pin_of(&element, "D")?)] {
        let pad = pad.shift(element_x, cage_y);
        let column = stubs
            .iter()
            .filter(|s| s.net == net)
            .map(|s| s.at.x)
            .min_by_key(|x| (x - pad.centre().x).abs())
            .ok_or_else(|| format!("no column of {} in the row", net))?;
        let (at, drawn) = via_on(kit, &mut half, pad, column);
        let to = level_y(net).ok_or_else(|| format!("{} has no track", net))?;
        stubs.push(Stub { net, at, on_met1: true, to, via2: true });
        pads.push(drawn);
    }
    if apart(&pads[0], &pads[1]) < rules.met1_space.value {
        return Err("the element's drain and source pads come too close on their way to the row".into());
    }

    // Checks before drawing: via1 clear of via2, no stubs too close
    for s in stubs.iter().filter(|s| s.via2 && s.on_met1) {
        if (s.at.y - s.to).abs() < routing.rise {
            return Err(format!("the {} terminal at {} nm lies too near its track", s.net, s.at.y));
        }
    }
    let all: Vec<Stub> = stubs.iter().copied().chain(stubs.iter().map(|s| s.mirrored(pitch))).collect();
    for (i, a) in all.iter().enumerate() {
        if let Some(b) = all[i + 1..].iter().find(|b| clash(&routing, a, b)) {
            return Err(format!("stubs of {} and {} come too close", a.net, b.net));
        }
    }
    for stub in &stubs {
        stub.draw(kit, &mut half, &routing);
    }

    // Per-bit tracks of side A, short of the centre line and the edge
    let half_track = routing.track / 2;
    let margin = rules.met3_wide_space.value / 2;
    for net in LEVELS.iter().filter(|n| !SHARED.contains(n)) {
        let y = level_y(net).expect("a level");
        let columns: Vec<Nm> = stubs.iter().filter(|s| s.net == *net && s.via2).map(|s| s.at.x).collect();
        let (Some(x0), Some(x1)) = (columns.iter().min(), columns.iter().max()) else {
            return Err(format!("no stub reaches the {} track", net));
        };
        let track = Rect::new(x0 - half_track, y - half_track, x1 + half_track, y + half_track);
        if track.x0 < margin || track.x1 > centre - margin {
            return Err(format!("the {} track reaches within half the wide met3 space of an edge", net));
        }
        half.add(Layer::Met3, track);
        if PORTS.contains(net) && !CROSSING.contains(net) {
            half.pin(net, Layer::Met3, Rect::new(track.x0, track.y0, track.x0 + routing.track, track.y1));
        }
    }

    // Bottom pins
    let mut crossings = Vec::new();
    for net in CROSSING {
        let x = stubs
            .iter()
            .find(|s| s.net == net && s.to == bottom)
            .map(|s| s.at.x)
            .ok_or_else(|| format!("{} does not reach the bottom edge", net))?;
        let half_stub = routing.stub / 2;
        half.pin(net, Layer::Met2, Rect::new(x - half_stub, bottom, x + half_stub, bottom + PIN_HEIGHT));
        crossings.push(centre - x);
    }

    // Side B and what both sides share
    let mut cell = Cell::new("nvpair");
    cell.merge(&half, 0, 0);
    cell.merge(&mirrored(&half, pitch), 0, 0);

    // CG: one roof edge to edge, the floors and rings joined between the cages
    // and at the edges
    let cage = |x0: Nm, x1: Nm| Rect::new(x0, cage_y, x1, top);
    let roof = cage(0, pitch);
    cell.add(Layer::Met3, roof);
    let inner = element_x + outline.x1;
    for (x0, x1) in [(0, element_x), (inner, pitch - inner), (pitch - element_x, pitch)] {
        if x1 <= x0 {
            continue;
        }
        cell.add(Layer::Met1, cage(x0, x1));
        // A wide met2 fill would make the rings wide metal, too close to the ribs.
        let abutted = if x0 == 0 || x1 == pitch { 2 * (x1 - x0) } else { x1 - x0 };
        if abutted < rules.met2_space.value {
            cell.add(Layer::Met2, cage(x0, x1));
        }
    }
    cell.pin("CG", Layer::Met3, Rect::new(0, top - CG_PIN_HEIGHT, pitch, top));

    // Shared tracks and rails
    for net in LEVELS.iter().filter(|n| SHARED.contains(n)) {
        let y = level_y(net).expect("a level");
        let track = Rect::new(0, y - half_track, pitch, y + half_track);
        cell.add(Layer::Met3, track);
        cell.pin(net, Layer::Met3, track);
    }
    cell.add(Layer::Met1, vss_rail);
    cell.add(Layer::Met1, vdd_rail);
    cell.pin("VSS", Layer::Met1, vss_rail);
    cell.pin("VDD", Layer::Met1, vdd_rail);

    let floor = Floor {
        pitch,
        bottom,
        top,
        bitline: crossings[0],
        data: crossings[1],
    };
    Ok(Pair {
        built: Built {
            cell,
            schematic: schematic(thin),
            c_fg_cg: element.c_fg_cg,
            c_fg_agg: None,
        },
        floor,
    })
}

pub fn nvpair(kit: &Kit, ficc: &Ficc, thin: MosSize) -> Result<Built, String> {
    layout(kit, ficc, thin).map(|pair| pair.built)
}

// ------------------------------------------------------------------------------
// Abutted copies
// ------------------------------------------------------------------------------

/// A per-bit net of copy `k` of an array: the first copy keeps its names and
/// the others end in their index, which keeps FGA1 an FG name for cage-check.
pub fn copy_net(net: &str, k: usize) -> String {
    if k == 0 || SHARED.contains(&net) {
        net.to_string()
    } else {
        format!("{}{}", net, k)
    }
}

/// `copies` pairs abutted at their pitch as one flat cell, the shared nets
/// joined and the per-bit nets of each further copy named by `copy_net`.
pub fn array(pair: &Pair, copies: usize) -> Built {
    let name = format!("nvpair_x{}", copies);
    let mut ports: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    for k in 1..copies {
        ports.extend(PORTS.iter().filter(|p| !SHARED.contains(p)).map(|p| copy_net(p, k)));
    }
    let port_refs: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    let mut schematic = Subckt::new(&name, &port_refs);
    let mut cell = Cell::new(&name);
    for k in 0..copies {
        let dx = k as Nm * pair.floor.pitch;
        for s in &pair.built.cell.shapes {
            cell.add(s.layer, s.rect.shift(dx, 0));
        }
        for p in &pair.built.cell.pins {
            if k == 0 || !SHARED.contains(&p.net.as_str()) {
                cell.pin(&copy_net(&p.net, k), p.layer, p.rect.shift(dx, 0));
            }
        }
        for l in &pair.built.cell.labels {
            cell.label(&copy_net(&l.net, k), l.layer, Point::new(l.at.x + dx, l.at.y));
        }
        for Device::Mos(m) in &pair.built.schematic.devices {
            let mut m = m.clone();
            m.name = copy_net(&m.name, k);
            for terminal in [&mut m.drain, &mut m.gate, &mut m.source, &mut m.body] {
                *terminal = copy_net(terminal, k);
            }
            schematic.add(Device::Mos(m));
        }
    }
    Built {
        cell,
        schematic,
        c_fg_cg: pair.built.c_fg_cg.clone(),
        c_fg_agg: None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_names() {
        assert_eq!(mirror_net("RBL"), "RBL_B");
        assert_eq!(mirror_net("RBL_B"), "RBL");
        assert_eq!(mirror_net("FGB"), "FGA");
        assert_eq!(mirror_net("WE"), "WE");
        assert_eq!(copy_net("DA", 1), "DA1");
        assert_eq!(copy_net("FGB", 1), "FGB1");
        assert_eq!(copy_net("VSS", 1), "VSS");
        assert_eq!(copy_net("D", 0), "D");
    }

    #[test]
    fn every_level_is_a_net_of_the_row() {
        for net in LEVELS {
            assert!(ROW.iter().any(|s| [s.gate, s.left, s.right].contains(&net)), "{}", net);
        }
        for slot in &ROW {
            for net in [slot.gate, slot.left, slot.right] {
                assert!(LEVELS.contains(&net) || CROSSING.contains(&net), "{}", net);
            }
        }
    }
}
