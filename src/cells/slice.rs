// ------------------------------------------------------------------------------
// slice.rs : bit slice, sense amplifier and restore latch
// ------------------------------------------------------------------------------

use std::collections::BTreeSet;

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{mos_device, MosSize};
use crate::ficc::model::{self, CapTerms, Net, Tagged};
use crate::ficc::Ficc;
use crate::geom::{to_um, Nm, Point, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::connect::{trace, whole, Traced, WIRING};
use crate::layout::Cell;

use super::pair;
use super::sense::{self, edge_space, Crossing, Sense};

pub const SENSE_PORTS: [&str; 11] = ["RBL", "RBL_B", "D", "D_B", "PRE_B", "SAE", "CAP", "SET", "Q", "VDD", "VSS"];

pub const SLICE_PORTS: [&str; 15] = [
    "D", "Q", "WE", "WE_B", "SG", "SG_B", "RE", "SL", "CG", "PRE_B", "SAE", "CAP", "SET", "VDD", "VSS",
];

const fn size(w: i64, l: i64) -> MosSize {
    MosSize { w, l, fingers: 1 }
}

/// Device sizes of the periphery of one bit. Every PMOS that is off in some
/// idle state of the slice is 0.5 um long.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SenseSizes {
    /// Gate-input pair of the sense amplifier, sized from its offset share.
    pub input: MosSize,
    pub tail: MosSize,
    pub cross_n: MosSize,
    pub cross_p: MosSize,
    /// Reset devices of the latch nodes, on while SAE is low.
    pub reset: MosSize,
    /// Bitline precharge and equaliser, on in every idle state, so short: the
    /// channel charge that a long one pushes onto the bitline as PRE_B rises
    /// lifted the bitlines 0.14 V over VDD at ff_hot.
    pub precharge: MosSize,
    /// Gate capacitor on each bitline, drain, source and body at VSS.
    pub bitline_cap: MosSize,
    pub logic_n: MosSize,
    pub logic_p: MosSize,
}

impl Default for SenseSizes {
    fn default() -> Self {
        SenseSizes {
            input: size(1000, 500),
            tail: size(1000, 150),
            cross_n: size(840, 150),
            cross_p: size(420, 500),
            reset: size(420, 500),
            precharge: size(420, 500),
            bitline_cap: MosSize { w: 2000, l: 1000, fingers: 2 },
            logic_n: size(420, 150),
            logic_p: size(420, 500),
        }
    }
}

// ------------------------------------------------------------------------------
// Schematics
// ------------------------------------------------------------------------------

fn nmos(sc: &mut Subckt, name: &str, size: MosSize, d: &str, g: &str, s: &str) {
    sc.add(Device::Mos(mos_device(name, MosModel::Nfet1v8, size, [d, g, s, "VSS"])));
}

fn pmos(sc: &mut Subckt, name: &str, size: MosSize, d: &str, g: &str, s: &str) {
    sc.add(Device::Mos(mos_device(name, MosModel::Pfet1v8, size, [d, g, s, "VDD"])));
}

fn inverter(sc: &mut Subckt, name: &str, s: &SenseSizes, a: &str, y: &str) {
    nmos(sc, &format!("{}N", name), s.logic_n, y, a, "VSS");
    pmos(sc, &format!("{}P", name), s.logic_p, y, a, "VDD");
}

fn nand2(sc: &mut Subckt, name: &str, s: &SenseSizes, a: &str, b: &str, y: &str) {
    let mid = format!("{}M", name);
    nmos(sc, &format!("{}NA", name), s.logic_n, y, a, &mid);
    nmos(sc, &format!("{}NB", name), s.logic_n, &mid, b, "VSS");
    pmos(sc, &format!("{}PA", name), s.logic_p, y, a, "VDD");
    pmos(sc, &format!("{}PB", name), s.logic_p, y, b, "VDD");
}

/// The periphery devices of one bit, added to `sc`.
///
/// The sense amplifier is a gate-input latch: RBL and RBL_B drive the gates of
/// its input pair, so the bitlines keep discharging undisturbed after SAE and
/// the latch needs no headroom on them. OUTA falls when RBL stands above RBL_B,
/// which is the pair reading 0, and ZERO then rises. The restore latch is a
/// pair of NAND gates: SET drives S_B low and sets Q, and CAP with ZERO drives
/// R_B low and clears it.
pub fn sense_devices(sc: &mut Subckt, s: &SenseSizes) {
    // Precharge and equaliser
    pmos(sc, "MPA", s.precharge, "RBL", "PRE_B", "VDD");
    pmos(sc, "MPB", s.precharge, "RBL_B", "PRE_B", "VDD");
    pmos(sc, "MPE", s.precharge, "RBL", "PRE_B", "RBL_B");

    // Bitline capacitors. The drawn bitline alone is a few fF, on which the
    // PRE_B edge and the latch's kick at SAE move both bitlines by tenths of a
    // volt; the gate capacitors make those small and widen the read window.
    nmos(sc, "MCA", s.bitline_cap, "VSS", "RBL", "VSS");
    nmos(sc, "MCB", s.bitline_cap, "VSS", "RBL_B", "VSS");

    // Sense amplifier
    nmos(sc, "MIA", s.input, "SX", "RBL", "ST");
    nmos(sc, "MIB", s.input, "SY", "RBL_B", "ST");
    nmos(sc, "MT", s.tail, "ST", "SAE", "VSS");
    nmos(sc, "MXA", s.cross_n, "OUTA", "OUTB", "SX");
    nmos(sc, "MXB", s.cross_n, "OUTB", "OUTA", "SY");
    pmos(sc, "MLA", s.cross_p, "OUTA", "OUTB", "VDD");
    pmos(sc, "MLB", s.cross_p, "OUTB", "OUTA", "VDD");
    pmos(sc, "MRSA", s.reset, "OUTA", "SAE", "VDD");
    pmos(sc, "MRSB", s.reset, "OUTB", "SAE", "VDD");
    pmos(sc, "MRSX", s.reset, "SX", "SAE", "VDD");
    pmos(sc, "MRSY", s.reset, "SY", "SAE", "VDD");
    inverter(sc, "IA", s, "OUTA", "ZERO");
    inverter(sc, "IB", s, "OUTB", "ONE");

    // Restore latch
    nand2(sc, "GR", s, "CAP", "ZERO", "R_B");
    inverter(sc, "IS", s, "SET", "S_B");
    nand2(sc, "GQ", s, "S_B", "QN", "Q");
    nand2(sc, "GN", s, "R_B", "Q", "QN");

    // Data complement for side B
    inverter(sc, "ID", s, "D", "D_B");
}

pub fn sense_schematic(s: &SenseSizes) -> Subckt {
    let mut sc = Subckt::new("nvsense", &SENSE_PORTS);
    sense_devices(&mut sc, s);
    sc
}

/// The whole bit, flat: the pair with its floating gates FGA and FGB, and the
/// periphery. RBL, RBL_B and D_B are inner nets.
pub fn slice_schematic(thin: MosSize, s: &SenseSizes) -> Subckt {
    let mut sc = Subckt::new("nvslice", &SLICE_PORTS);
    for device in pair::schematic(thin).devices {
        sc.add(device);
    }
    sense_devices(&mut sc, s);
    sc
}

// ------------------------------------------------------------------------------
// Layout
// ------------------------------------------------------------------------------

/// RBL and RBL_B enter the periphery this far from the centre line. It must
/// stay under the pair's data offset, so that D's jog in the adapter strip
/// passes outside RBL's periphery pin.
pub const SENSE_BITLINE: Nm = 1_000;

/// Data offsets of the periphery tried in turn, from the least that clears
/// its middle strips.
const DATA_FIRST: Nm = 2_500;
const DATA_STEP: Nm = 250;

/// Highest adapter strip tried, and its step.
const ADAPTER_MAX: Nm = 3_000;
const ADAPTER_STEP: Nm = 10;

/// Nets that run edge to edge in the pair or the periphery.
pub fn is_shared(net: &str) -> bool {
    pair::SHARED.contains(&net) || sense::SHARED.contains(&net)
}

/// The drawn bit slice: the periphery at the bottom, the adapter strip, and
/// the pair on top, all P wide.
#[derive(Clone, Debug)]
pub struct Slice {
    pub cell: Cell,
    pub schematic: Subckt,
    pub pitch: Nm,
    pub sense_height: Nm,
    pub adapter_height: Nm,
    pub pair_height: Nm,
    /// Where the per-bit nets leave the periphery.
    pub crossing: Crossing,
    /// Where they enter the pair, in the pair's own coordinates.
    pub floor: pair::Floor,
    /// The two parts as drawn alone.
    pub pair: pair::Pair,
    pub sense: Sense,
    /// The adapter's jogs and straps with their nets.
    pub adapter: Shapes,
}

impl Slice {
    pub fn height(&self) -> Nm {
        self.sense_height + self.adapter_height + self.pair_height
    }

    pub fn area_um2(&self) -> f64 {
        to_um(self.pitch) * to_um(self.height())
    }
}

/// The periphery at the pitch, at the data offset that gives the lowest cell.
pub fn periphery(kit: &Kit, sizes: &SenseSizes, pitch: Nm) -> Result<(Sense, Crossing), String> {
    let mut best: Option<(Sense, Crossing)> = None;
    let mut refusal = String::new();
    let mut data = DATA_FIRST;
    while data < pitch / 2 {
        let crossing = Crossing { pitch, bitline: SENSE_BITLINE, data };
        match sense::nvsense(kit, sizes, &crossing) {
            Ok(s) if best.as_ref().map_or(true, |(b, _)| s.height < b.height) => best = Some((s, crossing)),
            Ok(_) => {}
            Err(e) => refusal = e,
        }
        data += DATA_STEP;
    }
    best.ok_or_else(|| format!("the periphery draws at no data offset within a pitch of {:.2} um: {}", to_um(pitch), refusal))
}

/// A drawn shape with the net that the tracer found for it, None where no
/// pin or label names the net.
#[derive(Clone, Debug)]
pub(crate) struct Known {
    pub(crate) layer: Layer,
    pub(crate) rect: Rect,
    pub(crate) net: Option<String>,
}

pub(crate) fn known(traced: &Traced, dy: Nm) -> Vec<Known> {
    traced
        .shapes
        .iter()
        .zip(&traced.net)
        .map(|((layer, rect), net)| Known { layer: *layer, rect: rect.shift(0, dy), net: traced.name(*net).map(|n| n.to_string()) })
        .collect()
}

/// Least space between two unjoined shapes of a layer, None for layers that
/// the adapter does not draw.
fn space_of(kit: &Kit, layer: Layer) -> Option<Nm> {
    let r = kit.rules;
    match layer {
        Layer::Mcon => Some(r.mcon_space.value),
        Layer::Met1 => Some(r.met1_space.value),
        Layer::Via1 => Some(r.via1_space.value),
        Layer::Met2 => Some(r.met2_space.value),
        Layer::Via2 => Some(r.via2_space.value),
        Layer::Met3 => Some(r.met3_space.value),
        _ => None,
    }
}

/// Cut layers that a metal shape lands on from above or below.
fn cuts_of(layer: Layer) -> &'static [Layer] {
    match layer {
        Layer::Met1 => &[Layer::Mcon, Layer::Via1],
        Layer::Met2 => &[Layer::Via1, Layer::Via2],
        Layer::Met3 => &[Layer::Via2],
        _ => &[],
    }
}

/// Distance between two rectangles along the axis that parts them most;
/// zero or less where they touch.
fn apart(a: &Rect, b: &Rect) -> Nm {
    (a.x0 - b.x1).max(b.x0 - a.x1).max(a.y0 - b.y1).max(b.y0 - a.y1)
}

/// Why a new shape of `net` can't be drawn among `old`: a short to another
/// net, a cut of another net under it, or a space under the layer's.
fn clash(kit: &Kit, net: &str, layer: Layer, rect: &Rect, old: &[Known]) -> Option<String> {
    let space = space_of(kit, layer)?;
    // The space between two shapes of one net, where no third shape fills it
    let open = |o: &Known| {
        let (x0, x1) = (rect.x1.min(o.rect.x1), rect.x0.max(o.rect.x0));
        let (y0, y1) = (rect.y1.min(o.rect.y1), rect.y0.max(o.rect.y0));
        let between = Rect::new(x0.min(x1), y0.min(y1), x0.max(x1), y0.max(y1));
        !old.iter().any(|f| f.layer == layer && f.net.as_deref() == Some(net) && f.rect.contains(&between))
    };
    for o in old {
        let other = o.net.as_deref() != Some(net);
        let d = apart(rect, &o.rect);
        let bad = if o.layer == layer {
            (d <= 0 && other) || (d > 0 && d < space && (other || open(o)))
        } else {
            cuts_of(layer).contains(&o.layer) && d < 0 && rect.overlaps(&o.rect) && other
        };
        if bad {
            return Some(format!(
                "{} of {} at {} meets {} of {} at {}",
                layer,
                net,
                rect,
                o.layer,
                o.net.as_deref().unwrap_or("an unnamed net"),
                o.rect
            ));
        }
    }
    None
}

/// Via1 with its covers: met1 long along x, met2 long along y.
fn via1(kit: &Kit, x: Nm, y: Nm) -> [(Layer, Rect); 3] {
    let r = kit.rules;
    let cut = r.via1_size.value;
    let side = r.met1_via1_enclosure.value.max(r.met2_via1_enclosure.value);
    let end = r.met1_via1_enclosure_end.value.max(r.met2_via1_enclosure_end.value);
    [
        (Layer::Via1, Rect::centred(x, y, cut, cut)),
        (Layer::Met1, Rect::centred(x, y, cut + 2 * end, cut + 2 * side)),
        (Layer::Met2, Rect::centred(x, y, cut + 2 * side, cut + 2 * end)),
    ]
}

fn via2(kit: &Kit, x: Nm, y: Nm) -> [(Layer, Rect); 3] {
    let r = kit.rules;
    let cut = r.via2_size.value;
    let track = (cut + 2 * r.met3_via2_enclosure.value).max(r.met3_width.value);
    [
        (Layer::Via2, Rect::centred(x, y, cut, cut)),
        (Layer::Met2, Rect::centred(x, y, cut + 2 * r.met2_via2_enclosure.value, cut + 2 * r.met2_via2_enclosure_end.value)),
        (Layer::Met3, Rect::centred(x, y, track, track)),
    ]
}

/// A vertical met2 or met1 line from y0 to y1 at x.
fn line(kit: &Kit, layer: Layer, x: Nm, y0: Nm, y1: Nm) -> (Layer, Rect) {
    let w = if layer == Layer::Met1 { kit.rules.met1_width.value } else { kit.rules.met2_width.value };
    (layer, Rect::new(x - w / 2, y0.min(y1), x - w / 2 + w, y0.max(y1)))
}

pub type Shapes = Vec<(Layer, String, Rect)>;

fn push(out: &mut Shapes, net: &str, shapes: impl IntoIterator<Item = (Layer, Rect)>) {
    out.extend(shapes.into_iter().map(|(l, r)| (l, net.to_string(), r)));
}

/// The first of `shapes` that can't be drawn among `old` and the others.
pub(crate) fn first_clash(kit: &Kit, shapes: &Shapes, old: &[Known]) -> Option<String> {
    let lo = shapes.iter().map(|s| s.2.y0).min()? - 1_000;
    let hi = shapes.iter().map(|s| s.2.y1).max()? + 1_000;
    let near: Vec<Known> = old.iter().filter(|o| o.rect.y1 >= lo && o.rect.y0 <= hi).cloned().collect();
    for (k, (layer, net, rect)) in shapes.iter().enumerate() {
        let others: Vec<Known> = near
            .iter()
            .cloned()
            .chain(shapes.iter().enumerate().filter(|(j, _)| *j != k).map(|(_, (l, n, r))| Known { layer: *l, rect: *r, net: Some(n.clone()) }))
            .collect();
        if let Some(reason) = clash(kit, net, *layer, rect, &others) {
            return Some(reason);
        }
    }
    None
}

/// The adapter strip's jogs for the pair at `bottom`: RBL on met3 just under
/// the pair's lowest track, D on met2 just over the periphery, each
/// mirrored for the other side; and VDD on met2 from the periphery's top
/// rail to the pair's rail at the side edges.
fn jogs(kit: &Kit, sense: &Sense, crossing: &Crossing, pair: &pair::Pair, bottom: Nm, rails: &Rails) -> Shapes {
    let r = kit.rules;
    let pitch = crossing.pitch;
    let top = sense.height;
    let track = (r.via2_size.value + 2 * r.met3_via2_enclosure.value).max(r.met3_width.value);
    let stub = r.met2_width.value;
    let lowest_track = pair.built.cell.on(Layer::Met3).map(|t| t.y0).min().unwrap_or(0);
    let y_rbl = bottom + lowest_track - r.met3_space.value - track / 2;
    let y_d = top - edge_space(kit, Layer::Met2) + r.met2_space.value + stub / 2;
    let mut out = Shapes::new();
    for (net, y, on_met3) in [("RBL", y_rbl, true), ("RBL_B", y_rbl, true), ("D", y_d, false), ("D_B", y_d, false)] {
        let from = crossing.x_of(net).expect("a crossing net");
        let to = pair.floor.crossing(net).expect("a crossing net");
        let jog = Rect::new(from.min(to), y, from.max(to), y);
        if on_met3 {
            push(&mut out, net, [(Layer::Met3, jog.grow(track / 2))]);
            push(&mut out, net, via2(kit, from, y));
            push(&mut out, net, via2(kit, to, y));
        } else {
            push(&mut out, net, [(Layer::Met2, jog.grow(stub / 2))]);
        }
        push(&mut out, net, [line(kit, Layer::Met2, from, top, y), line(kit, Layer::Met2, to, y, bottom)]);
    }
    for x in [rails.strap, pitch - rails.strap] {
        let y = bottom + rails.pair_vdd;
        push(&mut out, "VDD", [line(kit, Layer::Met2, x, rails.sense_vdd, y)]);
        push(&mut out, "VDD", via1(kit, x, y));
    }
    out
}

/// The VSS strap at x: met1 from the periphery's capacitor rail up past the
/// D jog, via1, and met2 on to the pair's rail.
fn vss_strap(kit: &Kit, x: Nm, turn: Nm, bottom: Nm, rails: &Rails) -> Shapes {
    let y = bottom + rails.pair_vss;
    let mut out = Shapes::new();
    push(&mut out, "VSS", [line(kit, Layer::Met1, x, rails.sense_vss, turn)]);
    push(&mut out, "VSS", via1(kit, x, turn));
    push(&mut out, "VSS", [line(kit, Layer::Met2, x, turn, y)]);
    push(&mut out, "VSS", via1(kit, x, y));
    out
}

/// Centres of the rails that the slice joins: the periphery's top VDD rail
/// and capacitor VSS rail, and the pair's rails in its own coordinates.
struct Rails {
    sense_vdd: Nm,
    sense_vss: Nm,
    pair_vdd: Nm,
    pair_vss: Nm,
    /// x of the periphery's VDD straps from the side edges.
    strap: Nm,
}

fn highest_pin(cell: &Cell, net: &str) -> Result<Nm, String> {
    cell.pins
        .iter()
        .filter(|p| p.net == net && p.layer == Layer::Met1)
        .map(|p| p.rect.centre().y)
        .max()
        .ok_or_else(|| format!("{} has no {} rail", cell.name, net))
}

/// Draws the bit slice: nvsense at the bottom, drawn at the pair's pitch,
/// then the adapter strip and nvpair on top.
///
/// The adapter turns RBL and RBL_B from the pair's crossings to the
/// periphery's on met3 and D and D_B on met2, each jog the mirror image of
/// its partner's, so that the bitlines stay equal. VDD of the two parts is
/// joined on met2 at both side edges, VSS on met1 and met2 at the innermost
/// columns that the pair leaves free from its bottom edge to its VSS rail,
/// mirrored. The strip is the lowest at which these shapes are clean among
/// both parts' own. The jogs may lie in the margins of the parts, over the
/// periphery's capacitor row, so the strip can be of zero height.
pub fn layout(kit: &Kit, ficc: &Ficc, thin: MosSize, sizes: &SenseSizes) -> Result<Slice, String> {
    let r = kit.rules;
    let pair = pair::layout(kit, ficc, thin)?;
    let floor = pair.floor;
    let pitch = floor.pitch;
    if SENSE_BITLINE >= floor.data {
        return Err(format!(
            "the pair's data offset {:.3} um is not above the periphery's bitline offset {:.3} um",
            to_um(floor.data),
            to_um(SENSE_BITLINE)
        ));
    }
    let (sense, crossing) = periphery(kit, sizes, pitch)?;
    let top = sense.height;
    let rails = Rails {
        sense_vdd: highest_pin(&sense.cell, "VDD")?,
        sense_vss: highest_pin(&sense.cell, "VSS")?,
        pair_vdd: highest_pin(&pair.built.cell, "VDD")?,
        pair_vss: highest_pin(&pair.built.cell, "VSS")?,
        strap: edge_space(kit, Layer::Met2)
            + (r.via1_size.value + 2 * r.met1_via1_enclosure.value.max(r.met2_via1_enclosure.value)) / 2,
    };
    let sense_known = known(&trace(&sense.cell)?, 0);
    let pair_traced = trace(&pair.built.cell)?;

    // Lowest strip whose jogs and straps are clean
    let cover = r.via1_size.value + 2 * r.met1_via1_enclosure_end.value.max(r.met2_via1_enclosure_end.value);
    let turn = top - edge_space(kit, Layer::Met2) + 2 * r.met2_space.value + r.met2_width.value + cover / 2;
    let centre = floor.centre();
    let mut refusal = String::from("no adapter strip was tried");
    let mut found = None;
    let mut bottom = top;
    while bottom <= top + ADAPTER_MAX && found.is_none() {
        let mut old = sense_known.clone();
        old.extend(known(&pair_traced, bottom));
        let shapes = jogs(kit, &sense, &crossing, &pair, bottom, &rails);
        if let Some(reason) = first_clash(kit, &shapes, &old) {
            refusal = reason;
            bottom += ADAPTER_STEP;
            continue;
        }
        old.extend(shapes.iter().map(|(l, n, rect)| Known { layer: *l, rect: *rect, net: Some(n.clone()) }));
        let mut x = centre - r.met2_space.value;
        while x > rails.strap {
            let mut straps = vss_strap(kit, x, turn, bottom, &rails);
            straps.extend(vss_strap(kit, pitch - x, turn, bottom, &rails));
            match first_clash(kit, &straps, &old) {
                Some(reason) => refusal = reason,
                None => {
                    let mut all = shapes.clone();
                    all.extend(straps);
                    found = Some((bottom, all));
                    break;
                }
            }
            x -= 5;
        }
        bottom += ADAPTER_STEP;
    }
    let (bottom, adapter) = found.ok_or_else(|| format!("no adapter strip up to {:.2} um joins the pair to the periphery: {}", to_um(ADAPTER_MAX), refusal))?;
    let slice = compose("nvslice", slice_schematic(thin, sizes), pair, sense, crossing, bottom, adapter);
    check(&slice.cell, &SLICE_PORTS, slice.pitch, slice.height())?;
    Ok(slice)
}

/// The slice's parts in place: the periphery at the bottom, the pair at
/// `bottom`, the adapter's shapes, pins of the slice's ports and labels of
/// the rest.
fn compose(name: &str, schematic: Subckt, pair: pair::Pair, sense: Sense, crossing: Crossing, bottom: Nm, adapter: Shapes) -> Slice {
    let floor = pair.floor;
    let top = sense.height;
    let mut cell = Cell::new(name);
    for s in &sense.cell.shapes {
        cell.add(s.layer, s.rect);
    }
    for s in &pair.built.cell.shapes {
        cell.add(s.layer, s.rect.shift(0, bottom));
    }
    for (layer, _, rect) in &adapter {
        cell.add(*layer, *rect);
    }
    let port = |net: &str, rect: &Rect, from_sense: bool| {
        is_shared(net) || (from_sense && ["D", "Q"].contains(&net) && rect.y0 == 0)
    };
    for p in &sense.cell.pins {
        if port(&p.net, &p.rect, true) {
            cell.pin(&p.net, p.layer, p.rect);
        } else {
            cell.label(&p.net, p.layer, p.rect.centre());
        }
    }
    for p in &pair.built.cell.pins {
        let rect = p.rect.shift(0, bottom);
        if port(&p.net, &rect, false) {
            cell.pin(&p.net, p.layer, rect);
        } else {
            cell.label(&p.net, p.layer, rect.centre());
        }
    }
    for l in &sense.cell.labels {
        cell.label(&l.net, l.layer, l.at);
    }
    for l in &pair.built.cell.labels {
        cell.label(&l.net, l.layer, Point::new(l.at.x, l.at.y + bottom));
    }
    Slice {
        cell,
        schematic,
        pitch: floor.pitch,
        sense_height: top,
        adapter_height: bottom - top,
        pair_height: floor.height(),
        crossing,
        floor,
        pair,
        sense,
        adapter,
    }
}

/// Own checks of a drawn slice: its outline, every port pinned, and the pins
/// and labels of each name on one net and no two names shorted.
pub(crate) fn check(cell: &Cell, ports: &[&str], pitch: Nm, height: Nm) -> Result<(), String> {
    let name = cell.name.clone();
    if cell.extent() != Some(Rect::new(0, 0, pitch, height)) {
        return Err(format!("{}: the extent {:?} is not its outline", name, cell.extent()));
    }
    for net in ports {
        if !cell.pins.iter().any(|p| p.net == *net) {
            return Err(format!("{}: no pin for {}", name, net));
        }
    }
    let traced = trace(cell)?;
    let names: BTreeSet<String> = cell.pins.iter().map(|p| p.net.clone()).chain(cell.labels.iter().map(|l| l.net.clone())).collect();
    for net in names {
        if !whole(cell, &traced, &net) {
            return Err(format!("{}: the pins and labels of {} lie on more than one net", name, net));
        }
    }
    Ok(())
}

/// The slice `frame` with its periphery drawn anew from `sizes`, at the same
/// crossing and height and under the same adapter strip and pair, so that its
/// buses and rails lie where the frame's do and it abuts a slice. Refused
/// where a shared pin of the new periphery moves or the adapter no longer
/// draws clean on it.
pub fn with_periphery(kit: &Kit, frame: &Slice, sizes: &SenseSizes, name: &str, schematic: Subckt) -> Result<Slice, String> {
    let sense = sense::nvsense_of_height(kit, sizes, &frame.crossing, Some(frame.sense_height))?;
    for p in frame.sense.cell.pins.iter().filter(|p| sense::SHARED.contains(&p.net.as_str())) {
        if !sense.cell.pins.contains(p) {
            return Err(format!("{}: the periphery's {} pin at {} moves with the new sizes", name, p.net, p.rect));
        }
    }
    let bottom = frame.sense_height + frame.adapter_height;
    let mut old = known(&trace(&sense.cell)?, 0);
    old.extend(known(&trace(&frame.pair.built.cell)?, bottom));
    if let Some(reason) = first_clash(kit, &frame.adapter, &old) {
        return Err(format!("{}: the adapter strip does not draw on the new periphery: {}", name, reason));
    }
    Ok(compose(name, schematic, frame.pair.clone(), sense, frame.crossing, bottom, frame.adapter.clone()))
}

// ------------------------------------------------------------------------------
// Bitline wiring
// ------------------------------------------------------------------------------

/// The predicted wiring capacitance of one named net of a drawn cell, in fF,
/// by its terms: the net traced through the drawn cuts and tagged Bitline,
/// every other wire Other, and the cell's diffusion under the gates.
pub fn wire_terms(kit: &Kit, cell: &Cell, name: &str) -> Result<CapTerms, String> {
    traced_terms(kit, cell, &trace(cell)?, name)
}

fn traced_terms(kit: &Kit, cell: &Cell, traced: &Traced, name: &str) -> Result<CapTerms, String> {
    let net = traced.find(name).ok_or_else(|| format!("{}: no pin or label names {}", cell.name, name))?;
    let shapes: Vec<Tagged> = traced
        .shapes
        .iter()
        .zip(&traced.net)
        .filter(|((layer, _), _)| WIRING.contains(layer))
        .map(|((layer, rect), n)| Tagged { layer: *layer, rect: *rect, net: if *n == net { Net::Bitline } else { Net::Other } })
        .collect();
    let diffusion: Vec<Rect> = cell.on(Layer::Diff).copied().collect();
    Ok(model::total(kit.caps, &shapes, Net::Bitline, &diffusion))
}

/// The predicted wiring capacitance in fF of each named net of a drawn cell,
/// traced once.
pub fn nets_wire_ff(kit: &Kit, cell: &Cell, names: &[&str]) -> Result<Vec<f64>, String> {
    let traced = trace(cell)?;
    names.iter().map(|name| Ok(traced_terms(kit, cell, &traced, name)?.total())).collect()
}

/// The wiring capacitance of RBL and RBL_B of the drawn slice in fF, as
/// `wire_terms` predicts it from Magic's nominal extraction rules. Gate and
/// junction capacitance are the devices', and not in it.
pub fn bitline_wire_ff(kit: &Kit, slice: &Slice) -> Result<(f64, f64), String> {
    Ok((wire_terms(kit, &slice.cell, "RBL")?.total(), wire_terms(kit, &slice.cell, "RBL_B")?.total()))
}

/// A net of copy `k` of an array of slices, named as pair::copy_net does, so
/// that FGA1 stays an FG name for cage-check.
pub fn copy_net(net: &str, k: usize) -> String {
    if k == 0 || is_shared(net) {
        net.to_string()
    } else {
        format!("{}{}", net, k)
    }
}

/// `copies` slices abutted at the pitch as one flat cell, the shared nets
/// joined and the per-bit nets of each further copy named by `copy_net`.
pub fn array(slice: &Slice, copies: usize) -> (Cell, Subckt) {
    let name = format!("nvslice_x{}", copies);
    let mut ports: Vec<String> = SLICE_PORTS.iter().map(|p| p.to_string()).collect();
    for k in 1..copies {
        ports.extend(SLICE_PORTS.iter().filter(|p| !is_shared(p)).map(|p| copy_net(p, k)));
    }
    let port_refs: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    let mut schematic = Subckt::new(&name, &port_refs);
    let mut cell = Cell::new(&name);
    for k in 0..copies {
        let dx = k as Nm * slice.pitch;
        for s in &slice.cell.shapes {
            cell.add(s.layer, s.rect.shift(dx, 0));
        }
        for p in &slice.cell.pins {
            if k == 0 || !is_shared(&p.net) {
                cell.pin(&copy_net(&p.net, k), p.layer, p.rect.shift(dx, 0));
            }
        }
        for l in &slice.cell.labels {
            cell.label(&copy_net(&l.net, k), l.layer, Point::new(l.at.x + dx, l.at.y));
        }
        for Device::Mos(m) in &slice.schematic.devices {
            let mut m = m.clone();
            m.name = copy_net(&m.name, k);
            for terminal in [&mut m.drain, &mut m.gate, &mut m.source, &mut m.body] {
                *terminal = copy_net(terminal, k);
            }
            schematic.add(Device::Mos(m));
        }
    }
    (cell, schematic)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn count(sc: &Subckt, model: MosModel) -> usize {
        sc.devices.iter().filter(|Device::Mos(m)| m.model == model).count()
    }

    #[test]
    fn slice_holds_the_pair_and_the_periphery() {
        let thin = size(420, 500);
        let sc = slice_schematic(thin, &SenseSizes::default());
        assert_eq!(count(&sc, MosModel::Nfet5v), 2);
        assert_eq!(sc.devices.len(), 12 + 36);
        let spice = sc.to_spice("test");
        assert!(spice.contains(".subckt nvslice D Q WE WE_B SG SG_B RE SL CG PRE_B SAE CAP SET VDD VSS"));
        assert!(spice.contains("XMFA DA FGA SA VSS sky130_fd_pr__nfet_g5v0d10v5"));
        assert!(spice.contains("XMIA SX RBL ST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5"));
    }

    #[test]
    fn adapter_shapes_keep_their_spaces() {
        let kit = crate::kit::by_name("sky130A").unwrap();
        let k = |layer, net: Option<&str>, rect| Known { layer, rect, net: net.map(|n| n.to_string()) };
        let old = [k(Layer::Met2, Some("A"), Rect::new(0, 0, 140, 1000))];
        let beside = |x0: Nm| Rect::new(x0, 0, x0 + 140, 1000);
        assert!(clash(&kit, "B", Layer::Met2, &beside(275), &old).is_some());
        assert!(clash(&kit, "B", Layer::Met2, &beside(280), &old).is_none());
        assert!(clash(&kit, "A", Layer::Met2, &beside(140), &old).is_none());
        assert!(clash(&kit, "B", Layer::Met2, &beside(140), &old).is_some());
        assert!(clash(&kit, "B", Layer::Met3, &beside(0), &old).is_none());

        // A gap of one net is a notch unless a third shape fills it
        assert!(clash(&kit, "A", Layer::Met2, &beside(200), &old).is_some());
        let filled = [old[0].clone(), k(Layer::Met2, Some("A"), Rect::new(100, 0, 250, 1000))];
        assert!(clash(&kit, "A", Layer::Met2, &beside(200), &filled).is_none());

        // Metal over a cut of another net, or of no named net, is a short
        let cut = Rect::new(0, 0, 150, 150);
        let cover = Rect::new(-100, -100, 250, 250);
        assert!(clash(&kit, "B", Layer::Met1, &cover, &[k(Layer::Via1, Some("A"), cut)]).is_some());
        assert!(clash(&kit, "A", Layer::Met1, &cover, &[k(Layer::Via1, Some("A"), cut)]).is_none());
        assert!(clash(&kit, "A", Layer::Met1, &cover, &[k(Layer::Mcon, None, cut)]).is_some());
        assert!(clash(&kit, "A", Layer::Met3, &cover, &[k(Layer::Via1, Some("B"), cut)]).is_none());
        let next = |x0: Nm| Rect::new(x0, 0, x0 + 150, 150);
        assert!(clash(&kit, "A", Layer::Via1, &next(315), &[k(Layer::Via1, Some("A"), cut)]).is_some());
        assert!(clash(&kit, "A", Layer::Via1, &next(320), &[k(Layer::Via1, Some("A"), cut)]).is_none());
    }

    #[test]
    fn copies_keep_shared_names() {
        assert_eq!(copy_net("RBL", 1), "RBL1");
        assert_eq!(copy_net("FGB", 1), "FGB1");
        assert_eq!(copy_net("SAE", 1), "SAE");
        assert_eq!(copy_net("WE_B", 1), "WE_B");
        assert_eq!(copy_net("OUTA", 0), "OUTA");
        assert!(is_shared("PRE_B") && is_shared("CG") && !is_shared("D"));
    }

    #[test]
    fn every_device_has_its_own_name() {
        let sc = slice_schematic(size(420, 500), &SenseSizes::default());
        let mut names: Vec<&str> = sc.devices.iter().map(|Device::Mos(m)| m.name.as_str()).collect();
        names.sort();
        let count = names.len();
        names.dedup();
        assert_eq!(names.len(), count, "two devices share a name");
    }

    #[test]
    fn every_pmos_off_in_idle_is_long() {
        // PRE_B is low in every idle state, so the precharge and equaliser are on.
        let sc = slice_schematic(size(420, 500), &SenseSizes::default());
        for Device::Mos(m) in &sc.devices {
            if m.model == MosModel::Pfet1v8 && m.gate != "PRE_B" {
                assert!(m.l >= 500, "{} is {} nm long", m.name, m.l);
            }
        }
    }

    #[test]
    fn sense_pair_is_symmetric() {
        let sc = sense_schematic(&SenseSizes::default());
        let find = |name: &str| {
            sc.devices
                .iter()
                .map(|Device::Mos(m)| m)
                .find(|m| m.name == name)
                .unwrap_or_else(|| panic!("{} missing", name))
                .clone()
        };
        for (a, b) in [("MCA", "MCB"), ("MIA", "MIB"), ("MXA", "MXB"), ("MLA", "MLB"), ("MRSA", "MRSB"), ("MRSX", "MRSY"), ("MPA", "MPB")] {
            let (ma, mb) = (find(a), find(b));
            assert_eq!((ma.w, ma.l, ma.fingers), (mb.w, mb.l, mb.fingers), "{} {}", a, b);
        }
    }
}
