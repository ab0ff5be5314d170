// ------------------------------------------------------------------------------
// sense.rs : periphery cell of one bit, nvsense
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{body_tap, contact_row, mosfet_with_sd, sd_length, MosSize, NWELL_NTAP_ENCLOSURE, NWELL_PTAP_SPACE};
use crate::geom::{bbox, snap_down, snap_up, to_um, Nm, Point, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

use super::slice::{SenseSizes, SENSE_PORTS};

/// Nets that run edge to edge and join the neighbours' copies.
pub const SHARED: [&str; 6] = ["PRE_B", "SAE", "CAP", "SET", "VDD", "VSS"];

/// Nets that cross into the pair above at fixed offsets from the centre.
pub const CROSSING: [&str; 4] = ["RBL", "RBL_B", "D", "D_B"];

/// Devices of side A and their mirror images on side B.
pub const MIRRORED: [(&str, &str); 9] = [
    ("MCA", "MCB"),
    ("MPA", "MPB"),
    ("MIA", "MIB"),
    ("MXA", "MXB"),
    ("MLA", "MLB"),
    ("MRSA", "MRSB"),
    ("MRSX", "MRSY"),
    ("IAN", "IBN"),
    ("IAP", "IBP"),
];

/// Devices drawn on the centre line, each its own mirror image.
pub const CENTRED: [&str; 2] = ["MPE", "MT"];

const NETS_MIRRORED: [(&str, &str); 4] = [("RBL", "RBL_B"), ("SX", "SY"), ("OUTA", "OUTB"), ("ZERO", "ONE")];

/// nwell.2a, which the kit's rule table leaves out.
const NWELL_SPACE: Nm = 1270;

/// Bit pitch and the places where the per-bit nets cross into the pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Crossing {
    /// Width of the cell (P).
    pub pitch: Nm,
    /// RBL at P/2 - a and RBL_B at P/2 + a.
    pub bitline: Nm,
    /// D at P/2 - b and D_B at P/2 + b.
    pub data: Nm,
}

impl Crossing {
    pub fn centre(&self) -> Nm {
        self.pitch / 2
    }

    /// The x of a crossing net's pin.
    pub fn x_of(&self, net: &str) -> Option<Nm> {
        super::pair::crossing_x(self.centre(), self.bitline, self.data, net)
    }
}

/// A drawn periphery cell with its schematic.
#[derive(Clone, Debug)]
pub struct Sense {
    pub cell: Cell,
    pub schematic: Subckt,
    pub height: Nm,
    /// Gate poly over the channel of every drawn finger, by schematic name.
    pub gates: Vec<(String, Rect)>,
    /// The drawn metal with its net.
    pub wires: Vec<(Layer, String, Rect)>,
}

/// Half the space of a layer, which every shape but the buses keeps from the
/// side edges so that copies abut.
pub fn edge_space(kit: &Kit, layer: Layer) -> Nm {
    let r = kit.rules;
    let space = match layer {
        Layer::Nwell => NWELL_SPACE,
        Layer::Diff | Layer::Tap => r.diff_tap_space_mv.value,
        Layer::Poly => r.poly_space.value,
        Layer::Licon => r.licon_space.value,
        Layer::Li1 => r.li_space.value,
        Layer::Mcon => r.mcon_space.value,
        Layer::Met1 => r.met1_space.value,
        Layer::Via1 => r.via1_space.value,
        Layer::Met2 => r.met2_space.value,
        Layer::Via2 => r.via2_space.value,
        Layer::Met3 => r.met3_space.value,
        Layer::Nsdm | Layer::Psdm => r.implant_space.value,
        Layer::Npc => crate::device::NPC_SPACE.value,
        Layer::Hvi => r.hvi_space.value,
        Layer::Hvntm => r.hvntm_space.value,
        Layer::Lvtn | Layer::Hvtp | Layer::Boundary => 0,
    };
    snap_up((space + 1) / 2)
}

// ------------------------------------------------------------------------------
// Rules and pitches
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug)]
struct Metrics {
    /// Slot pitch: half the gate pitch of every device, and the least
    /// distance of a via1 to a passing stub.
    step: Nm,
    mcon: Nm,
    via1: Nm,
    /// met1 and met2 over a via1 with an mcon under it.
    via1_cover: (Nm, Nm),
    via2: Nm,
    via2_cover: (Nm, Nm),
    stub: Nm,
    /// met2 space.
    space: Nm,
    track: Nm,
    level_pitch: Nm,
    /// A level's centre to the nearest met2 of a row.
    clear: Nm,
    /// Stubs of two nets closer than this cross each other's via2.
    apart: Nm,
    /// A via's centre to the edge of another net's stub that passes it.
    keep: Nm,
    tap: Nm,
    tap_gap: Nm,
    rail: Nm,
    track_length: Nm,
    diff_space: Nm,
    implant: Nm,
    /// Diffusion to the side edge in rows of nfets and of pfets.
    edge_n: Nm,
    edge_p: Nm,
    nwell_keep: Nm,
}

impl Metrics {
    fn of(kit: &Kit, l_max: Nm) -> Metrics {
        let r = kit.rules;
        let cover = |cut: Nm, side: Nm, end: Nm| (cut + 2 * side, cut + 2 * end);
        let m1 = cover(r.via1_size.value, r.met1_via1_enclosure.value, r.met1_via1_enclosure_end.value);
        let m2 = cover(r.via1_size.value, r.met2_via1_enclosure.value, r.met2_via1_enclosure_end.value);
        let mc = cover(r.mcon_size.value, r.met1_mcon_enclosure.value, r.met1_mcon_enclosure_end.value);
        let via1_cover = (m1.0.max(m2.0).max(mc.0), m1.1.max(m2.1).max(mc.1));
        let via2_cover = cover(r.via2_size.value, r.met2_via2_enclosure.value, r.met2_via2_enclosure_end.value);
        let stub = r.met2_width.value;
        let space = r.met2_space.value;
        let keep = space + via1_cover.0.max(via2_cover.0) / 2;
        let step = snap_up(((sd_length(r) + l_max + 1) / 2).max(stub / 2 + keep));
        let track = (r.via2_size.value + 2 * r.met3_via2_enclosure.value).max(r.met3_width.value);
        let tap = r.licon_size.value + 2 * r.licon_tap_enclosure_end.value;
        let implant = r.implant_diff_enclosure.value;
        let nwell_keep = NWELL_SPACE / 2;
        Metrics {
            step,
            mcon: r.mcon_size.value,
            via1: r.via1_size.value,
            via1_cover,
            via2: r.via2_size.value,
            via2_cover,
            stub,
            space,
            track,
            level_pitch: track + r.met3_space.value,
            clear: space + via2_cover.1 / 2,
            apart: stub / 2 + space + via2_cover.0 / 2,
            keep,
            tap,
            tap_gap: r.diff_tap_space_mv.value.max(2 * implant),
            rail: (r.mcon_size.value + 2 * r.met1_mcon_enclosure_end.value).max(track),
            track_length: snap_up(((r.met3_min_area_nm2 + track as i128 - 1) / track as i128) as Nm),
            diff_space: r.diff_tap_space_mv.value,
            implant,
            edge_n: snap_up((r.implant_space.value + 1) / 2) + implant,
            edge_p: nwell_keep + crate::device::NWELL_PDIFF_ENCLOSURE.value,
            nwell_keep,
        }
    }

    /// Source and drain length that puts a gate of length `l` on the pitch.
    fn sd(&self, l: Nm) -> Nm {
        2 * self.step - l
    }
}

// ------------------------------------------------------------------------------
// Drawing with nets
// ------------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Wire {
    layer: Layer,
    net: String,
    rect: Rect,
}

/// Shapes, and the metal among them tagged with its net for the own checks.
#[derive(Clone, Debug, Default)]
struct Canvas {
    cell: Cell,
    wires: Vec<Wire>,
}

impl Canvas {
    fn wire(&mut self, layer: Layer, net: &str, rect: Rect) {
        self.cell.add(layer, rect);
        self.wires.push(Wire { layer, net: net.to_string(), rect });
    }

    /// An mcon, a via1 and their met1 and met2 covers on an li1 place.
    fn via1(&mut self, m: &Metrics, net: &str, x: Nm, y: Nm) {
        self.cell.add(Layer::Mcon, Rect::centred(x, y, m.mcon, m.mcon));
        self.cell.add(Layer::Via1, Rect::centred(x, y, m.via1, m.via1));
        let cover = Rect::centred(x, y, m.via1_cover.0, m.via1_cover.1);
        self.wire(Layer::Met1, net, cover);
        self.wire(Layer::Met2, net, cover);
    }

    fn via2(&mut self, m: &Metrics, net: &str, x: Nm, y: Nm) {
        self.cell.add(Layer::Via2, Rect::centred(x, y, m.via2, m.via2));
        self.wire(Layer::Met2, net, Rect::centred(x, y, m.via2_cover.0, m.via2_cover.1));
        self.wire(Layer::Met3, net, Rect::centred(x, y, m.track, m.track));
    }

    fn stub(&mut self, m: &Metrics, net: &str, x: Nm, ya: Nm, yb: Nm) {
        self.wire(Layer::Met2, net, Rect::new(x - m.stub / 2, ya.min(yb), x + m.stub / 2, ya.max(yb)));
    }

    /// Copies `other` into this canvas, mirrored in y about `y0` or moved up by it.
    fn place(&mut self, other: &Canvas, flip: bool, y0: Nm) {
        let map = |r: &Rect| if flip { Rect::new(r.x0, y0 - r.y1, r.x1, y0 - r.y0) } else { r.shift(0, y0) };
        for s in &other.cell.shapes {
            self.cell.add(s.layer, map(&s.rect));
        }
        for w in &other.wires {
            self.wires.push(Wire { rect: map(&w.rect), ..w.clone() });
        }
    }
}

// ------------------------------------------------------------------------------
// Devices and strips
// ------------------------------------------------------------------------------

/// How a source, drain or gate is wired.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Hook {
    /// mcon and via1 to a met2 stub
    Via,
    /// li1 strap to the row's tap
    Supply,
    /// mcon under a met1 bar that joins every Bar column of the net in the row
    Bar,
    /// li1 link to the nearest Via column of the net in another strip
    Link,
    /// inner node of a stack, the diffusion alone
    Bare,
    /// gate joined on met1 to the nearest gate of its net in the strip that has a via
    Tied,
}

#[derive(Clone, Copy, Debug)]
struct Dev {
    name: &'static str,
    model: MosModel,
    size: MosSize,
    left: (&'static str, Hook),
    gate: (&'static str, Hook),
    right: (&'static str, Hook),
}

fn dev(
    name: &'static str,
    model: MosModel,
    size: MosSize,
    left: (&'static str, Hook),
    gate: (&'static str, Hook),
    right: (&'static str, Hook),
) -> Dev {
    Dev { name, model, size, left, gate, right }
}

fn partner(name: &'static str) -> &'static str {
    for (a, b) in MIRRORED.iter().chain(NETS_MIRRORED.iter()) {
        if name == *a {
            return b;
        }
        if name == *b {
            return a;
        }
    }
    name
}

/// Side B of a row from side A, both listed left to right.
fn mirrored(half: &[Dev]) -> Vec<Dev> {
    half.iter()
        .rev()
        .map(|d| Dev {
            name: partner(d.name),
            left: (partner(d.right.0), d.right.1),
            gate: (partner(d.gate.0), d.gate.1),
            right: (partner(d.left.0), d.left.1),
            ..*d
        })
        .collect()
}

/// Devices on one diffusion, gates at one pitch, listed left to right.
#[derive(Clone, Debug)]
struct Strip {
    model: MosModel,
    w: Nm,
    l: Nm,
    cols: Vec<(&'static str, Hook)>,
    gates: Vec<(&'static str, Hook, &'static str)>,
}

impl Strip {
    fn slots(&self) -> Nm {
        2 * self.gates.len() as Nm
    }

    /// Slot offsets and nets of every via.
    fn vias(&self) -> Vec<(Nm, &'static str)> {
        let cols = self.cols.iter().enumerate().map(|(i, c)| (2 * i as Nm, *c));
        let gates = self.gates.iter().enumerate().map(|(i, g)| (2 * i as Nm + 1, (g.0, g.1)));
        cols.chain(gates).filter(|(_, (_, hook))| *hook == Hook::Via).map(|(k, (net, _))| (k, net)).collect()
    }
}

/// Devices joined into strips wherever neighbours share a column and a size.
fn strips(devs: &[Dev]) -> Vec<Strip> {
    let mut out: Vec<Strip> = Vec::new();
    for d in devs {
        let mut cols = vec![d.left];
        let mut gates = Vec::new();
        for finger in 0..d.size.fingers {
            gates.push((d.gate.0, d.gate.1, d.name));
            cols.push(if finger % 2 == 0 { d.right } else { d.left });
        }
        match out.last_mut() {
            Some(s)
                if s.model == d.model
                    && s.w == d.size.w
                    && s.l == d.size.l
                    && s.cols.last().map(|c| c.0) == Some(d.left.0) =>
            {
                s.cols.extend(cols.into_iter().skip(1));
                s.gates.extend(gates);
            }
            _ => out.push(Strip { model: d.model, w: d.size.w, l: d.size.l, cols, gates }),
        }
    }
    out
}

/// Strips cut at the same gates as `pattern`, so that two rows line up.
fn cut_like(strips: Vec<Strip>, pattern: &[Strip]) -> Result<Vec<Strip>, String> {
    let mut out = Vec::new();
    let mut pending = strips.into_iter();
    let mut current: Option<Strip> = None;
    for want in pattern.iter().map(|s| s.gates.len()) {
        let mut s = match current.take().or_else(|| pending.next()) {
            Some(s) => s,
            None => return Err("the rows hold different numbers of gates".into()),
        };
        if s.gates.len() < want {
            return Err("a strip ends inside a strip of the other row".into());
        }
        if s.gates.len() > want {
            let rest = Strip {
                cols: s.cols[want..].to_vec(),
                gates: s.gates[want..].to_vec(),
                ..s.clone()
            };
            s.cols.truncate(want + 1);
            s.gates.truncate(want);
            current = Some(rest);
        }
        out.push(s);
    }
    if current.is_some() || pending.next().is_some() {
        return Err("the rows hold different numbers of gates".into());
    }
    Ok(out)
}

// ------------------------------------------------------------------------------
// Rows
// ------------------------------------------------------------------------------

const N: MosModel = MosModel::Nfet1v8;
const P: MosModel = MosModel::Pfet1v8;

/// Upper row of the sense amplifier, pfets: output inverter, reset devices,
/// cross-coupled load, precharge and equaliser.
fn upper_sense(s: &SenseSizes) -> Vec<Dev> {
    use Hook::*;
    let half = [
        dev("IAP", P, s.logic_p, ("VDD", Supply), ("OUTA", Via), ("ZERO", Via)),
        dev("MRSA", P, s.reset, ("OUTA", Via), ("SAE", Via), ("VDD", Supply)),
        dev("MRSX", P, s.reset, ("VDD", Supply), ("SAE", Tied), ("SX", Via)),
        dev("MLA", P, s.cross_p, ("OUTA", Via), ("OUTB", Via), ("VDD", Supply)),
        dev("MPA", P, s.precharge, ("VDD", Supply), ("PRE_B", Tied), ("RBL", Via)),
    ];
    let mut row = half.to_vec();
    row.push(dev("MPE", P, s.precharge, ("RBL", Via), ("PRE_B", Via), ("RBL_B", Via)));
    row.extend(mirrored(&half));
    row
}

/// Lower row of the sense amplifier, nfets: output inverter, cross-coupled
/// pair, input pair and the tail, the tail in two fingers about the centre.
fn lower_sense(s: &SenseSizes) -> Result<Vec<Dev>, String> {
    use Hook::*;
    let tail = match s.tail.fingers {
        1 if s.tail.w % 20 == 0 => MosSize { w: s.tail.w / 2, fingers: 2, ..s.tail },
        f if f % 2 == 0 => s.tail,
        _ => {
            return Err(format!(
                "the tail of {} nm in {} fingers can't be split about the centre line",
                s.tail.w, s.tail.fingers
            ))
        }
    };
    let half = [
        dev("IAN", N, s.logic_n, ("ZERO", Via), ("OUTA", Via), ("VSS", Supply)),
        dev("MXA", N, s.cross_n, ("OUTA", Via), ("OUTB", Via), ("SX", Link)),
        dev("MIA", N, s.input, ("SX", Via), ("RBL", Via), ("ST", Bar)),
    ];
    let mut row = half.to_vec();
    row.push(dev("MT", N, tail, ("VSS", Supply), ("SAE", Via), ("ST", Bar)));
    row.extend(mirrored(&half));
    Ok(row)
}

/// Restore latch and data inverter, nfets: the NAND stacks of GR and GN on
/// one diffusion, ID, then the stack of GQ with IS.
fn latch_n(s: &SenseSizes) -> Vec<Dev> {
    use Hook::*;
    let n = s.logic_n;
    vec![
        dev("GRNA", N, n, ("R_B", Via), ("CAP", Via), ("GRM", Bare)),
        dev("GRNB", N, n, ("GRM", Bare), ("ZERO", Via), ("VSS", Supply)),
        dev("GNNB", N, n, ("VSS", Supply), ("Q", Via), ("GNM", Bare)),
        dev("GNNA", N, n, ("GNM", Bare), ("R_B", Via), ("QN", Via)),
        dev("IDN", N, n, ("VSS", Supply), ("D", Via), ("D_B", Via)),
        dev("GQNA", N, n, ("Q", Via), ("S_B", Via), ("GQM", Bare)),
        dev("GQNB", N, n, ("GQM", Bare), ("QN", Via), ("VSS", Supply)),
        dev("ISN", N, n, ("VSS", Supply), ("SET", Via), ("S_B", Via)),
    ]
}

/// The pfets of the latch, gate for gate under the nfets of `latch_n`.
fn latch_p(s: &SenseSizes) -> Vec<Dev> {
    use Hook::*;
    let p = s.logic_p;
    vec![
        dev("GRPA", P, p, ("VDD", Supply), ("CAP", Via), ("R_B", Via)),
        dev("GRPB", P, p, ("R_B", Via), ("ZERO", Via), ("VDD", Supply)),
        dev("GNPB", P, p, ("VDD", Supply), ("Q", Via), ("QN", Via)),
        dev("GNPA", P, p, ("QN", Via), ("R_B", Via), ("VDD", Supply)),
        dev("IDP", P, p, ("VDD", Supply), ("D", Via), ("D_B", Via)),
        dev("GQPA", P, p, ("VDD", Supply), ("S_B", Via), ("Q", Via)),
        dev("GQPB", P, p, ("Q", Via), ("QN", Via), ("VDD", Supply)),
        dev("ISP", P, p, ("VDD", Supply), ("SET", Via), ("S_B", Via)),
    ]
}

/// A strip at its place: col 0 in slot `first`, slot k at x = P/2 + k step.
#[derive(Clone, Debug)]
struct Placed {
    strip: Strip,
    first: Nm,
}

/// A met2 shape that vias of other nets must keep clear of.
#[derive(Clone, Copy, Debug)]
struct Block {
    net: &'static str,
    x: Nm,
    half: Nm,
}

struct Floor<'a> {
    m: Metrics,
    crossing: &'a Crossing,
}

impl Floor<'_> {
    fn x(&self, slot: Nm) -> Nm {
        self.crossing.centre() + slot * self.m.step
    }

    /// D at side -1, D_B at side 1.
    fn x_data(&self, side: Nm) -> Nm {
        self.crossing.centre() + side * self.crossing.data
    }

    /// Least slots between the last column of one strip and the first of the next.
    fn gap(&self, a: &Strip, b: &Strip) -> Nm {
        let need = self.m.diff_space + self.m.sd(a.l) / 2 + self.m.sd(b.l) / 2;
        (need + self.m.step - 1) / self.m.step
    }

    fn blocked(&self, blocks: &[Block], strip: &Strip, first: Nm) -> bool {
        strip.vias().iter().any(|&(k, net)| {
            let x = self.x(first + k);
            blocks.iter().any(|b| (x - b.x).abs() < b.half + self.m.keep && !(b.net == net && b.x == x))
        })
    }

    /// Whether a strip's diffusion keeps its distance from both side edges.
    fn inside(&self, strip: &Strip, first: Nm) -> bool {
        let edge = if strip.model == P { self.m.edge_p } else { self.m.edge_n };
        let half = self.m.sd(strip.l) / 2;
        self.x(first) - half >= edge && self.x(first + strip.slots()) + half <= self.crossing.pitch - edge
    }

    /// Every place of a row that is its own mirror image: the middle strip
    /// centred, each strip of side A either way round and at up to six slots
    /// past the least gap from its inner neighbour, side B mirrored.
    fn mirrored_options(&self, row: &str, strips: &[Strip], blocks: &[Block]) -> Result<Vec<Vec<Placed>>, String> {
        if strips.len() % 2 == 0 {
            return Err(format!("{} row has no middle strip", row));
        }
        let middle = strips.len() / 2;
        let centre_first = -(strips[middle].gates.len() as Nm);
        if !self.inside(&strips[middle], centre_first) {
            return Err(format!("{} row: the middle strip is wider than the pitch of {:.2} um", row, to_um(self.crossing.pitch)));
        }
        if self.blocked(blocks, &strips[middle], centre_first) {
            return Err(format!("{} row: a via of the middle strip meets a line that crosses the row", row));
        }
        // Side A from the middle outward: (first slot, reversed)
        let mut options: Vec<Vec<(Nm, bool)>> = vec![vec![(centre_first, false)]];
        for i in (0..middle).rev() {
            let mut next = Vec::new();
            for option in &options {
                let inner = &strips[i + 1];
                let inner_first = option[option.len() - 1].0;
                for turned in [false, true] {
                    let s = if turned { reversed(&strips[i]) } else { strips[i].clone() };
                    let last = inner_first - self.gap(&s, inner);
                    for d in 0..6 {
                        let f = last - d - s.slots();
                        if !self.blocked(blocks, &s, f) && self.inside(&s, f) {
                            let mut o = option.clone();
                            o.push((f, turned));
                            next.push(o);
                        }
                    }
                }
            }
            if next.is_empty() {
                return Err(format!(
                    "{} row: no place for the strip of {} within a pitch of {:.2} um",
                    row,
                    strips[i].gates[0].2,
                    to_um(self.crossing.pitch)
                ));
            }
            options = next;
        }
        let placed: Vec<Vec<Placed>> = options
            .into_iter()
            .map(|outward| {
                let mut place = vec![(0, false); strips.len()];
                for (j, p) in outward.iter().enumerate() {
                    place[middle - j] = *p;
                }
                for i in middle + 1..strips.len() {
                    let mirror = 2 * middle - i;
                    place[i] = (-(place[mirror].0 + strips[mirror].slots()), place[mirror].1);
                }
                strips
                    .iter()
                    .zip(place)
                    .map(|(s, (first, turned))| Placed { strip: if turned { reversed(s) } else { s.clone() }, first })
                    .collect::<Vec<Placed>>()
            })
            .filter_map(|placed| self.settle_links(placed, blocks))
            .collect();
        if placed.is_empty() {
            return Err(format!("{} row: no place keeps its met1 bars and li1 links clear of other columns", row));
        }
        Ok(placed)
    }

    /// Places of the latch, nfet and pfet strips gate over gate: every order
    /// and orientation of the strip pairs, the first at each slot from the
    /// left edge, the others packed after it.
    fn pair_options(&self, n: &[Strip], p: &[Strip], blocks: &[Block]) -> Result<Vec<Vec<(Placed, Placed)>>, String> {
        if n.len() != p.len() || n.iter().zip(p).any(|(a, b)| a.gates.len() != b.gates.len()) {
            return Err("the latch nfets and pfets don't form strips gate over gate".into());
        }
        let last_slot = self.crossing.centre() / self.m.step + 1;
        let left = |s: &Strip, f: Nm| {
            let edge = if s.model == P { self.m.edge_p } else { self.m.edge_n };
            self.x(f) - self.m.sd(s.l) / 2 >= edge
        };
        let free = |a: &Strip, b: &Strip, f: Nm| !self.blocked(blocks, a, f) && !self.blocked(blocks, b, f);
        let mut out = Vec::new();
        for order in permutations(n.len()) {
            for flips in 0..(1usize << n.len()) {
                let pairs: Vec<(Strip, Strip)> = order
                    .iter()
                    .enumerate()
                    .map(|(j, &i)| {
                        if flips >> j & 1 == 1 {
                            (reversed(&n[i]), reversed(&p[i]))
                        } else {
                            (n[i].clone(), p[i].clone())
                        }
                    })
                    .collect();
                let (n0, p0) = &pairs[0];
                for start in -last_slot..=last_slot {
                    if !(left(n0, start) && left(p0, start) && free(n0, p0, start)) {
                        continue;
                    }
                    let mut placed: Vec<(Placed, Placed)> = Vec::new();
                    let mut from = start;
                    for (sn, sp) in &pairs {
                        if let Some((pn, pp)) = placed.last() {
                            from = pn.first + pn.strip.slots() + self.gap(&pn.strip, sn).max(self.gap(&pp.strip, sp));
                        }
                        let Some(f) = (from..=last_slot).find(|&f| free(sn, sp, f)) else {
                            break;
                        };
                        if !(self.inside(sn, f) && self.inside(sp, f)) {
                            break;
                        }
                        placed.push((Placed { strip: sn.clone(), first: f }, Placed { strip: sp.clone(), first: f }));
                    }
                    if placed.len() == pairs.len() {
                        out.push(placed);
                    }
                }
            }
        }
        if out.is_empty() {
            return Err(format!("latch rows: no place for the latch within a pitch of {:.2} um", to_um(self.crossing.pitch)));
        }
        Ok(out)
    }

    /// A row with its met1 bars and li1 links clear of the columns of other
    /// nets between their ends: a link that would cross one becomes a via,
    /// if the via's place is free. None where a bar crosses one.
    fn settle_links(&self, mut placed: Vec<Placed>, blocks: &[Block]) -> Option<Vec<Placed>> {
        let cols: Vec<(usize, usize, Nm, &str, Hook)> = placed
            .iter()
            .enumerate()
            .flat_map(|(s, p)| {
                p.strip.cols.iter().enumerate().map(move |(i, c)| (s, i, self.x(p.first + 2 * i as Nm), c.0, c.1))
            })
            .collect();
        let between = |net: &str, lo: Nm, hi: Nm, hooks: &[Hook]| {
            cols.iter().any(|&(_, _, x, n, h)| n != net && x > lo && x < hi && hooks.contains(&h))
        };
        let all = [Hook::Via, Hook::Supply, Hook::Bar, Hook::Link, Hook::Bare];
        for &(s, i, x, net, hook) in &cols {
            match hook {
                Hook::Bar => {
                    let ends = cols.iter().filter(|c| c.3 == net && c.4 == Hook::Bar).map(|c| c.2);
                    let (lo, hi) = (ends.clone().min().unwrap(), ends.max().unwrap());
                    if between(net, lo, hi, &[Hook::Via, Hook::Bar]) {
                        return None;
                    }
                }
                Hook::Link => {
                    let target = cols.iter().filter(|c| c.3 == net && c.4 == Hook::Via && c.0 != s).min_by_key(|c| (c.2 - x).abs());
                    if !matches!(target, Some(t) if !between(net, x.min(t.2), x.max(t.2), &all)) {
                        placed[s].strip.cols[i].1 = Hook::Via;
                    }
                }
                _ => {}
            }
        }
        placed.iter().all(|p| !self.blocked(blocks, &p.strip, p.first)).then_some(placed)
    }

    /// Stubs that a row's vias send into a channel, the buses' apart.
    fn terms(&self, placed: &[Placed], top: bool, skip: &[&str]) -> Vec<Term> {
        placed
            .iter()
            .flat_map(|p| p.strip.vias().into_iter().map(move |(k, net)| (p.first + k, net)))
            .filter(|(_, net)| !skip.contains(net))
            .map(|(k, net)| Term { net, x: self.x(k), top })
            .collect()
    }
}

/// A strip the other way round.
fn reversed(s: &Strip) -> Strip {
    Strip {
        cols: s.cols.iter().rev().copied().collect(),
        gates: s.gates.iter().rev().copied().collect(),
        ..s.clone()
    }
}

/// Every order of `count` items.
fn permutations(count: usize) -> Vec<Vec<usize>> {
    if count == 0 {
        return vec![Vec::new()];
    }
    let mut out = Vec::new();
    for rest in permutations(count - 1) {
        for at in 0..=rest.len() {
            let mut p = rest.clone();
            p.insert(at, count - 1);
            out.push(p);
        }
    }
    out
}

/// A row of strips drawn with gates up and the diffusions' tops at y = 0.
#[derive(Clone, Debug)]
struct Row {
    canvas: Canvas,
    /// Vias toward the channel: net, x, y.
    vias: Vec<(&'static str, Nm, Nm)>,
    w_max: Nm,
    /// Top of the gate vias' met2.
    face: Nm,
    /// Bottom of the column vias' met2.
    back: Nm,
    gates: Vec<(String, Rect)>,
}

struct Column {
    net: &'static str,
    hook: Hook,
    x: Nm,
    li: Rect,
    strip: usize,
    /// Centre of the strip's gate vias.
    gate_y: Nm,
}

/// The y of an li1 place that two or more li1 column strips share.
fn shared_span(lis: &[Rect], height: Nm) -> Option<Nm> {
    let lo = lis.iter().map(|r| r.y0).max()?;
    let hi = lis.iter().map(|r| r.y1).min()?;
    (hi - lo >= height).then(|| snap_down((lo + hi) / 2))
}

fn draw_row(kit: &Kit, floor: &Floor, placed: &[Placed]) -> Result<Row, String> {
    let m = &floor.m;
    let rules = kit.rules;
    let lic = rules.licon_size.value;
    let li_end = rules.li_licon_enclosure_end.value;
    let model = placed[0].strip.model;
    let supply = if model == P { "VDD" } else { "VSS" };
    let w_max = placed.iter().map(|p| p.strip.w).max().expect("a row holds strips");
    let tap_middle = -w_max - m.tap_gap - m.tap / 2;
    let mut canvas = Canvas::default();
    let mut vias = Vec::new();
    let mut gates = Vec::new();
    let mut columns = Vec::new();
    let mut diffs = Vec::new();

    for (index, placed) in placed.iter().enumerate() {
        let s = &placed.strip;
        let sd = m.sd(s.l);
        let size = MosSize { w: s.w, l: s.l, fingers: s.gates.len() as u32 };
        let layout = mosfet_with_sd(kit, s.model, size, sd)?;
        let (dx, dy) = (floor.x(placed.first) - sd / 2, -s.w);
        canvas.cell.merge(&layout.cell, dx, dy);
        diffs.push(layout.diff.shift(dx, dy));
        let gate_y = layout.gate_pads[0].shift(dx, dy).centre().y;

        // Columns
        for (i, &(net, hook)) in s.cols.iter().enumerate() {
            let li = if i % 2 == 0 { layout.sources[i / 2] } else { layout.drains[i / 2] };
            let x = floor.x(placed.first + 2 * i as Nm);
            columns.push(Column { net, hook, x, li: li.shift(dx, dy), strip: index, gate_y });
        }

        // Gates
        let pads: Vec<(&str, Hook, Nm, Nm)> = s
            .gates
            .iter()
            .enumerate()
            .map(|(i, &(net, hook, name))| {
                let x = floor.x(placed.first + 2 * i as Nm + 1);
                gates.push((name.to_string(), Rect::new(x - s.l / 2, -s.w, x - s.l / 2 + s.l, 0)));
                (net, hook, x, layout.gate_pads[i].shift(dx, dy).centre().y)
            })
            .collect();
        for &(net, hook, x, y) in &pads {
            let target = pads
                .iter()
                .filter(|p| p.0 == net && p.1 == Hook::Via)
                .min_by_key(|p| (p.2 - x).abs());
            match (hook, target) {
                (Hook::Tied, Some(&(_, _, to, _))) => {
                    canvas.cell.add(Layer::Mcon, Rect::centred(x, y, m.mcon, m.mcon));
                    let (half_w, half_h) = (m.via1_cover.0 / 2, m.via1_cover.1 / 2);
                    canvas.wire(Layer::Met1, net, Rect::new(x.min(to) - half_w, y - half_h, x.max(to) + half_w, y + half_h));
                }
                (Hook::Via | Hook::Tied, _) => {
                    canvas.via1(m, net, x, y);
                    vias.push((net, x, y));
                }
                _ => return Err(format!("a gate can't be wired as {:?}", hook)),
            }
        }
    }

    // Column hookups
    let mut bars: BTreeMap<&str, Vec<&Column>> = BTreeMap::new();
    for col in &columns {
        match col.hook {
            Hook::Via => {
                // Under the top contact, and low enough that its cover and
                // the gate via's are parted along y by the met1 space.
                let below_gate = col.gate_y - m.via1_cover.1 - rules.met1_space.value.max(rules.met2_space.value);
                let y = (col.li.y1 - li_end - lic / 2).min(below_gate);
                if y - m.mcon / 2 < col.li.y0 {
                    return Err(format!("the {} column is too short for a via under the gates", col.net));
                }
                canvas.via1(m, col.net, col.x, y);
                vias.push((col.net, col.x, y));
            }
            Hook::Supply => {
                if col.net != supply {
                    return Err(format!("{} can't tie to the {} tap", col.net, supply));
                }
                canvas.cell.add(Layer::Li1, Rect::new(col.li.x0, tap_middle, col.li.x1, col.li.y1));
            }
            Hook::Bar => bars.entry(col.net).or_default().push(col),
            Hook::Link => {
                let target = columns
                    .iter()
                    .filter(|o| o.net == col.net && o.hook == Hook::Via && o.strip != col.strip)
                    .min_by_key(|o| (o.x - col.x).abs())
                    .ok_or_else(|| format!("{} has no column to link to", col.net))?;
                let y = shared_span(&[col.li, target.li], lic)
                    .ok_or_else(|| format!("the {} columns share no height for a link", col.net))?;
                let (x0, x1) = (col.x.min(target.x), col.x.max(target.x));
                canvas.cell.add(Layer::Li1, Rect::new(x0 - lic / 2, y - lic / 2, x1 + lic / 2, y + lic / 2));
            }
            Hook::Bare => {}
            Hook::Tied => return Err("a column can't be tied".into()),
        }
    }
    for (net, cols) in bars {
        let lis: Vec<Rect> = cols.iter().map(|c| c.li).collect();
        let y = shared_span(&lis, m.mcon).ok_or_else(|| format!("the {} columns share no height for a bar", net))?;
        let xs: Vec<Nm> = cols.iter().map(|c| c.x).collect();
        for &x in &xs {
            canvas.cell.add(Layer::Mcon, Rect::centred(x, y, m.mcon, m.mcon));
        }
        let (lo, hi) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let (half_w, half_h) = (m.via1_cover.0 / 2, m.via1_cover.1 / 2);
        canvas.wire(Layer::Met1, net, Rect::new(lo - half_w, y - half_h, hi + half_w, y + half_h));
    }

    // Implant over every diffusion of the row, down to the tap's
    let implant = if model == P { Layer::Psdm } else { Layer::Nsdm };
    let span = bbox(&diffs).expect("a row holds strips");
    canvas.cell.add(implant, Rect::new(span.x0 - m.implant, -w_max - m.implant, span.x1 + m.implant, m.implant));

    let half = m.via1_cover.1 / 2;
    let gate_ys = vias.iter().filter(|v| v.2 > 0).map(|v| v.2);
    let col_ys = vias.iter().filter(|v| v.2 < 0).map(|v| v.2);
    Ok(Row {
        face: gate_ys.max().ok_or("a row needs a gate via")? + half,
        back: col_ys.min().ok_or("a row needs a column via")? - half,
        canvas,
        vias,
        w_max,
        gates,
    })
}

// ------------------------------------------------------------------------------
// Channel routing
// ------------------------------------------------------------------------------

/// A stub that enters a channel from the upper or the lower side.
#[derive(Clone, Copy, Debug)]
struct Term {
    net: &'static str,
    x: Nm,
    top: bool,
}

/// Tracks at numbered levels from the upper side: every net whose stubs
/// enter at more than one x gets one, a mirror pair shares one, and where a
/// stub from above meets one from below the upper net's level is higher.
/// Levels of a channel, counted from the upper side, and the tracks' length.
#[derive(Clone, Debug)]
struct Routing {
    levels: BTreeMap<&'static str, usize>,
    count: usize,
    length: Nm,
}

fn route(
    m: &Metrics,
    channel: &str,
    terms: &[Term],
    ends: &[(&'static str, Nm)],
    walls: &[(&'static str, Nm)],
    pairs: &[(&str, &str)],
) -> Result<Routing, String> {
    let mut xs: BTreeMap<&'static str, BTreeSet<Nm>> = BTreeMap::new();
    for t in terms {
        xs.entry(t.net).or_default().insert(t.x);
    }
    for &(net, x) in ends {
        xs.entry(net).or_default().insert(x);
    }
    let routed: Vec<&'static str> = xs.iter().filter(|(_, v)| v.len() > 1).map(|(n, _)| *n).collect();
    for (i, a) in terms.iter().enumerate() {
        if let Some(b) = terms[i + 1..].iter().find(|b| b.top == a.top && b.net != a.net && (b.x - a.x).abs() < m.apart) {
            return Err(format!("{}: the stubs of {} and {} enter side by side at {:.3} um", channel, a.net, b.net, to_um(a.x)));
        }
    }

    // Nothing beside a wall or a straight stub
    let mut standing: Vec<(&str, Nm)> = walls.to_vec();
    for (net, v) in &xs {
        let sides = terms.iter().filter(|t| t.net == *net);
        if v.len() == 1 && sides.clone().any(|t| t.top) && sides.clone().any(|t| !t.top) {
            standing.push((net, *v.iter().next().unwrap()));
        }
    }
    for &(net, x) in &standing {
        if let Some(t) = terms.iter().find(|t| t.net != net && (t.x - x).abs() < m.apart) {
            return Err(format!("{}: the stub of {} at {:.3} um runs beside {}", channel, t.net, to_um(t.x), net));
        }
    }

    // Extents along x
    let half = m.track / 2;
    let extent = |net: &str| {
        let v = &xs[net];
        let (lo, hi) = (*v.iter().next().unwrap() - half, *v.iter().last().unwrap() + half);
        if hi - lo >= m.track_length {
            (lo, hi)
        } else {
            let mid = snap_down((lo + hi) / 2);
            (mid - m.track_length / 2, mid - m.track_length / 2 + m.track_length)
        }
    };
    let space = m.level_pitch - m.track;
    let meet = |a: (Nm, Nm), b: (Nm, Nm)| a.0 < b.1 + space && b.0 < a.1 + space;

    // Groups: mirror pairs first
    let mut groups: Vec<Vec<&'static str>> = Vec::new();
    let mut group_of: BTreeMap<&str, usize> = BTreeMap::new();
    for (a, b) in pairs {
        let (Some(a), Some(b)) = (routed.iter().find(|n| *n == a), routed.iter().find(|n| *n == b)) else {
            continue;
        };
        if !meet(extent(a), extent(b)) {
            group_of.insert(a, groups.len());
            group_of.insert(b, groups.len());
            groups.push(vec![a, b]);
        }
    }
    for net in &routed {
        if !group_of.contains_key(net) {
            group_of.insert(net, groups.len());
            groups.push(vec![net]);
        }
    }

    // Upper net over lower net where their stubs meet
    let mut above: BTreeSet<(usize, usize)> = BTreeSet::new();
    for t in terms.iter().filter(|t| t.top) {
        for b in terms.iter().filter(|b| !b.top && b.net != t.net && (b.x - t.x).abs() < m.apart) {
            let (Some(&gt), Some(&gb)) = (group_of.get(t.net), group_of.get(b.net)) else {
                continue;
            };
            if gt == gb {
                return Err(format!("{}: {} and {} share a level and meet at {:.3} um", channel, t.net, b.net, to_um(t.x)));
            }
            above.insert((gt, gb));
        }
    }

    // Left edge, level by level from the top
    let mut level_of: Vec<Option<usize>> = vec![None; groups.len()];
    let mut level = 0;
    while level_of.iter().any(|l| l.is_none()) {
        let mut ready: Vec<usize> = (0..groups.len())
            .filter(|&g| level_of[g].is_none())
            .filter(|&g| above.iter().filter(|(_, lower)| *lower == g).all(|(upper, _)| level_of[*upper].is_some_and(|l| l < level)))
            .collect();
        if ready.is_empty() {
            let left: Vec<String> = (0..groups.len()).filter(|&g| level_of[g].is_none()).map(|g| groups[g].join("|")).collect();
            return Err(format!("{}: no order of tracks for {}", channel, left.join(", ")));
        }
        ready.sort_by_key(|&g| groups[g].iter().map(|n| extent(n).0).min());
        let mut used: Vec<(Nm, Nm)> = Vec::new();
        for g in ready {
            let spans: Vec<(Nm, Nm)> = groups[g].iter().map(|n| extent(n)).collect();
            if spans.iter().all(|s| used.iter().all(|u| !meet(*s, *u))) {
                used.extend(spans);
                level_of[g] = Some(level);
            }
        }
        level += 1;
    }
    let levels = routed.iter().map(|n| (*n, level_of[group_of[n]].unwrap())).collect();
    let length = routed.iter().map(|n| xs[n].iter().last().unwrap() - xs[n].iter().next().unwrap()).sum();
    Ok(Routing { levels, count: level, length })
}

/// Halves of the latch nodes: each side of the centre line is routed as its
/// own net, and the halves on one level are mirror images.
const HALVES: [(&str, &str, &str); 2] = [("OUTA", "OUTA<", "OUTA>"), ("OUTB", "OUTB<", "OUTB>")];

fn whole(net: &'static str) -> &'static str {
    net.trim_end_matches(['<', '>'])
}

/// The sense channel, and the two offsets from the centre line where the
/// latch nodes change level.
#[derive(Clone, Debug)]
struct SenseRouting {
    routing: Routing,
    near: Nm,
    far: Nm,
}

/// Routes the sense channel with OUTA and OUTB split at the centre line. The
/// half of OUTA left of the centre shares a level with the half of OUTB
/// right of it, and the other halves share a second level, so that every
/// track is the mirror of another; the two nets cross over at the centre.
fn route_sense(m: &Metrics, centre: Nm, terms: &[Term], walls: &[(&'static str, Nm)]) -> Result<SenseRouting, String> {
    let xs: Vec<Nm> = terms.iter().map(|t| t.x).chain(walls.iter().map(|w| w.1)).collect();
    let clear = |s: &Nm| xs.iter().all(|&x| (x - (centre - s)).abs() >= m.apart && (x - (centre + s)).abs() >= m.apart);
    let lowest = snap_up((m.level_pitch + 1) / 2);
    let covers = (m.via1_cover.0 + m.via2_cover.0) / 2 + m.space;
    let near = (lowest..centre).step_by(5).find(clear).ok_or("sense channel: no room for the latch nodes to cross")?;
    let far = (near + covers..centre).step_by(5).find(clear).ok_or("sense channel: no room for the latch nodes to cross")?;
    let split: Vec<Term> = terms
        .iter()
        .map(|t| match HALVES.iter().find(|h| h.0 == t.net) {
            Some(h) => Term { net: if t.x < centre { h.1 } else { h.2 }, ..*t },
            None => *t,
        })
        .collect();
    let ends: Vec<(&str, Nm)> = HALVES.iter().flat_map(|h| [(h.1, centre - far), (h.2, centre + far)]).collect();
    let mut pairs: Vec<(&str, &str)> = NETS_MIRRORED.iter().filter(|p| p.0 != "OUTA").copied().collect();
    pairs.extend([("OUTA<", "OUTB>"), ("OUTB<", "OUTA>")]);
    let routing = route(m, "sense channel", &split, &ends, walls, &pairs)?;
    let level = |net: &str| routing.levels.get(net).copied();
    if level("OUTA<").is_none() || level("OUTA<") != level("OUTB>") || level("OUTB<") != level("OUTA>") || level("OUTA<") == level("OUTA>") {
        return Err("sense channel: the latch nodes' halves don't pair up on two levels".into());
    }
    Ok(SenseRouting { routing, near, far })
}

// ------------------------------------------------------------------------------
// Cell
// ------------------------------------------------------------------------------

/// Edge distance of two rectangles along the axis that parts them most;
/// zero or less where they touch.
fn apart(a: &Rect, b: &Rect) -> Nm {
    (a.x0 - b.x1).max(b.x0 - a.x1).max(a.y0 - b.y1).max(b.y0 - a.y1)
}

/// Metal of two nets closer than the layer's space, or one net's metal
/// that comes closer without touching.
fn check_wires(kit: &Kit, wires: &[Wire]) -> Result<(), String> {
    let rules = kit.rules;
    for (layer, space) in [
        (Layer::Met1, rules.met1_space.value),
        (Layer::Met2, rules.met2_space.value),
        (Layer::Met3, rules.met3_space.value),
    ] {
        let on: Vec<&Wire> = wires.iter().filter(|w| w.layer == layer).collect();
        // The space between two shapes of one net, where no third shape fills it.
        let open = |a: &Wire, b: &Wire| {
            let (x0, x1) = (a.rect.x1.min(b.rect.x1), a.rect.x0.max(b.rect.x0));
            let (y0, y1) = (a.rect.y1.min(b.rect.y1), a.rect.y0.max(b.rect.y0));
            let between = Rect::new(x0.min(x1), y0.min(y1), x0.max(x1), y0.max(y1));
            !on.iter().any(|w| w.net == a.net && w.rect.contains(&between))
        };
        for (i, a) in on.iter().enumerate() {
            for b in &on[i + 1..] {
                let d = apart(&a.rect, &b.rect);
                if d < space && (a.net != b.net || (d > 0 && open(a, b))) {
                    return Err(format!("{} of {} at {} comes within {} nm of {} at {}", layer, a.net, a.rect, d, b.net, b.rect));
                }
            }
        }
    }
    Ok(())
}

/// Draws a tap across the cell with its met1 rail, the implant from `implant_y`.
fn draw_tap(kit: &Kit, m: &Metrics, canvas: &mut Canvas, pitch: Nm, ntap: bool, y0: Nm, implant_y: (Nm, Nm)) -> Result<Rect, String> {
    let inset = if ntap { m.edge_p } else { m.edge_n };
    let tap = Rect::new(inset, y0, pitch - inset, y0 + m.tap);
    let (cell, li) = body_tap(kit, tap)?;
    canvas.cell.merge(&cell, 0, 0);
    let y = li.centre().y;
    for x in contact_row(li.x0, li.x1, m.mcon, kit.rules.mcon_space.value) {
        canvas.cell.add(Layer::Mcon, Rect::new(x, y - m.mcon / 2, x + m.mcon, y - m.mcon / 2 + m.mcon));
    }
    let rail = Rect::new(0, y - m.rail / 2, pitch, y - m.rail / 2 + m.rail);
    canvas.wire(Layer::Met1, if ntap { "VDD" } else { "VSS" }, rail);
    let implant = if ntap { Layer::Nsdm } else { Layer::Psdm };
    canvas.cell.add(implant, Rect::new(tap.x0 - m.implant, implant_y.0, tap.x1 + m.implant, implant_y.1));
    Ok(rail)
}

/// The bitline capacitors above the top n-well, with their p-tap and VSS rail.
struct Caps {
    canvas: Canvas,
    rail: Rect,
    /// Centre of the gate vias, where the bitlines turn to their crossings.
    gate_y: Nm,
    /// Least cell height that keeps the row its half spaces from the top edge.
    top: Nm,
    gates: Vec<(String, Rect)>,
}

/// Draws MCA with its innermost gate under RBL's crossing and MCB as its
/// mirror image, gates up, sources and drains strapped on li1 to a p-tap
/// below them. The gates of each are joined on met1 and meet their bitline
/// in one via1 on the crossing line.
fn draw_caps(kit: &Kit, m: &Metrics, crossing: &Crossing, size: MosSize, well_top: Nm) -> Result<Caps, String> {
    let pitch = crossing.pitch;
    let c = crossing.centre();
    let sd = sd_length(kit.rules);
    let layout = mosfet_with_sd(kit, N, size, sd)?;
    let fingers = size.fingers as Nm;
    let x_rbl = crossing.x_of("RBL").expect("RBL crosses");
    let dx = x_rbl - (sd + size.l / 2 + (fingers - 1) * (sd + size.l));
    let diff = layout.diff.shift(dx, 0);
    if diff.x1 > c - m.diff_space / 2 {
        return Err(format!(
            "the bitline capacitor of {} nm in {} fingers does not fit between RBL at {:.3} um and the centre line",
            size.w,
            size.fingers,
            to_um(x_rbl)
        ));
    }
    if diff.x0 < m.edge_n {
        return Err(format!("the bitline capacitor reaches within {} nm of the side edge", m.edge_n));
    }

    // MCA
    let tap_y = well_top + NWELL_PTAP_SPACE.value;
    let cap_y = tap_y + m.tap + m.tap_gap;
    let mut half = Canvas::default();
    half.cell.merge(&layout.cell, dx, cap_y);
    let tap_middle = tap_y + m.tap / 2;
    for column in layout.sources.iter().chain(&layout.drains) {
        let li = column.shift(dx, cap_y);
        half.cell.add(Layer::Li1, Rect::new(li.x0, tap_middle, li.x1, li.y1));
    }
    let pads: Vec<Point> = layout.gate_pads.iter().map(|p| p.shift(dx, cap_y).centre()).collect();
    let gate_y = pads[0].y;
    for pad in &pads[..pads.len() - 1] {
        half.cell.add(Layer::Mcon, Rect::centred(pad.x, pad.y, m.mcon, m.mcon));
    }
    half.via1(m, "RBL", x_rbl, gate_y);
    let (half_w, half_h) = (m.via1_cover.0 / 2, m.via1_cover.1 / 2);
    half.wire(Layer::Met1, "RBL", Rect::new(pads[0].x - half_w, gate_y - half_h, x_rbl + half_w, gate_y + half_h));
    let mut gates: Vec<(String, Rect)> = pads
        .iter()
        .map(|p| ("MCA".to_string(), Rect::new(p.x - size.l / 2, cap_y, p.x - size.l / 2 + size.l, cap_y + size.w)))
        .collect();

    // MCB, one implant over both, the tap and its rail
    let flip = |r: &Rect| Rect::new(pitch - r.x1, r.y0, pitch - r.x0, r.y1);
    let mut canvas = half.clone();
    for s in &half.cell.shapes {
        canvas.cell.add(s.layer, flip(&s.rect));
    }
    for w in &half.wires {
        canvas.wires.push(Wire { layer: w.layer, net: "RBL_B".to_string(), rect: flip(&w.rect) });
    }
    gates.extend(gates.clone().iter().map(|(_, r)| ("MCB".to_string(), flip(r))));
    canvas.cell.add(Layer::Nsdm, Rect::new(diff.x0, cap_y, pitch - diff.x0, cap_y + size.w).grow(m.implant));
    let rail = draw_tap(kit, m, &mut canvas, pitch, false, tap_y, (tap_y - m.implant, cap_y - m.implant))?;

    let top = canvas.cell.shapes.iter().map(|s| s.rect.y1 + edge_space(kit, s.layer)).max().expect("shapes");
    Ok(Caps { canvas, rail, gate_y, top: snap_up(top), gates })
}

/// Draws the periphery of one bit: precharge, equaliser and sense amplifier
/// mirrored about the centre line above the restore latch and the data
/// inverter.
///
/// Four rows of strips, pfets over nfets over nfets over pfets, face two
/// channels of met3 tracks: the sense amplifier's and the latch's. Every
/// terminal reaches its net's track on a met2 stub, and the buses PRE_B,
/// SAE, CAP and SET run on met3 over the rows from edge to edge, VDD and VSS
/// on the met1 rails of the taps. D crosses the cell on met2 at P/2 - b, D_B
/// leaves the data inverter up to the top edge at P/2 + b, and RBL and RBL_B
/// reach the top edge at P/2 -+ a. The rows take the places, among those
/// that the pitch and these lines leave, where the channels need the fewest
/// tracks.
///
/// The bitline capacitors MCA and MCB sit in a row of their own above the
/// top n-well, on a p-tap whose VSS rail is strapped on met2 to the middle
/// one at both sides. Their gates meet the bitlines on the crossing lines,
/// where the bitlines turn from their upper-row vias to the top edge.
pub fn nvsense(kit: &Kit, sizes: &SenseSizes, crossing: &Crossing) -> Result<Sense, String> {
    nvsense_of_height(kit, sizes, crossing, None)
}

/// Draws the periphery as `nvsense` does, `height` tall where it is given, so
/// that a periphery with a smaller capacitor row keeps the cell of the full one.
pub fn nvsense_of_height(kit: &Kit, sizes: &SenseSizes, crossing: &Crossing, height: Option<Nm>) -> Result<Sense, String> {
    let Crossing { pitch, bitline, data } = *crossing;
    if pitch <= 0 || pitch % 10 != 0 {
        return Err(format!("the pitch {} nm is not a positive multiple of 10 nm", pitch));
    }
    if bitline <= 0 || data <= bitline || data >= pitch / 2 {
        return Err(format!(
            "crossing offsets a = {:.3} um and b = {:.3} um must keep 0 < a < b < P/2",
            to_um(bitline),
            to_um(data)
        ));
    }
    let devices = [upper_sense(sizes), lower_sense(sizes)?, latch_n(sizes), latch_p(sizes)];
    let l_max = devices.iter().flatten().map(|d| d.size.l).max().expect("devices");
    let m = Metrics::of(kit, l_max);
    let floor = Floor { m, crossing };
    let c = crossing.centre();
    let (x_d, x_db) = (c - data, c + data);
    let strap = edge_space(kit, Layer::Met2) + m.via1_cover.0 / 2;
    let vss_strap = strap + m.via1_cover.0 + m.space;
    let walls = [
        Block { net: "D", x: x_d, half: m.stub / 2 },
        Block { net: "D_B", x: x_db, half: m.stub / 2 },
        Block { net: "VDD", x: strap, half: m.via1_cover.0 / 2 },
        Block { net: "VDD", x: pitch - strap, half: m.via1_cover.0 / 2 },
    ];
    let vss_walls = [
        Block { net: "VSS", x: vss_strap, half: m.via1_cover.0 / 2 },
        Block { net: "VSS", x: pitch - vss_strap, half: m.via1_cover.0 / 2 },
    ];

    let plans = plans(&floor, &devices, &walls, &vss_walls)?;
    let mut refusal = String::new();
    for plan in &plans {
        match draw(kit, &floor, sizes, plan, strap, vss_strap, height) {
            Ok(sense) => return Ok(sense),
            Err(e) => refusal = e,
        }
    }
    Err(refusal)
}

/// Buses over the rows: PRE_B over the upper sense row, SAE over the lower,
/// CAP and SET over the latch pfets.
const BUSES: [(&str, usize); 4] = [("PRE_B", 0), ("SAE", 1), ("CAP", 3), ("SET", 3)];

fn is_bus(net: &str) -> bool {
    BUSES.iter().any(|b| b.0 == net)
}

/// Plans tried in turn until one draws clean.
const PLANS: usize = 24;

/// The four rows in place, both channels routed, and the nets that come down
/// from the sense rows into the latch channel.
#[derive(Clone, Debug)]
struct Plan {
    rows: [Vec<Placed>; 4],
    sense: SenseRouting,
    latch: Routing,
    feeds: Vec<(&'static str, Nm)>,
}

/// Places of the rows whose channels need the fewest levels, then the
/// shortest tracks, best first.
fn plans(floor: &Floor, devices: &[Vec<Dev>; 4], walls: &[Block], sense_walls: &[Block]) -> Result<Vec<Plan>, String> {
    let m = &floor.m;
    let c = floor.crossing.centre();
    let (x_d, x_db) = (floor.x_data(-1), floor.x_data(1));
    let buses: Vec<&str> = BUSES.iter().map(|b| b.0).collect();

    // Sense amplifier rows
    let lower_strips = strips(&devices[1]);
    let mut sense_options = Vec::new();
    let mut refusal = "no place of the rows can be routed".to_string();
    let upper_blocks: Vec<Block> = walls.iter().chain(sense_walls).copied().collect();
    for upper in floor.mirrored_options("upper sense", &strips(&devices[0]), &upper_blocks)? {
        let sae: Vec<Nm> = floor.terms(&upper, true, &[]).iter().filter(|t| t.net == "SAE").map(|t| t.x).collect();
        let mut lower_blocks = upper_blocks.clone();
        lower_blocks.extend(sae.iter().map(|&x| Block { net: "SAE", x, half: m.stub / 2 }));
        let mut walls1: Vec<(&str, Nm)> = sae.iter().map(|&x| ("SAE", x)).collect();
        walls1.extend([("D", x_d), ("D_B", x_db)]);
        let lower_options = match floor.mirrored_options("lower sense", &lower_strips, &lower_blocks) {
            Ok(options) => options,
            Err(e) => {
                refusal = e;
                continue;
            }
        };
        let upper_terms = floor.terms(&upper, true, &buses);
        for lower in lower_options {
            let mut terms = upper_terms.clone();
            terms.extend(floor.terms(&lower, false, &buses));
            match route_sense(m, c, &terms, &walls1) {
                Ok(r) => sense_options.push(((r.routing.count, r.routing.length), upper.clone(), lower, r)),
                Err(e) => refusal = e,
            }
        }
    }
    sense_options.sort_by_key(|o| o.0);

    // Latch rows, clear of the nets that come down through them, for each
    // set of such nets once
    let latch_nets: BTreeSet<&str> = devices[2..].iter().flatten().flat_map(|d| [d.left.0, d.gate.0, d.right.0]).collect();
    let n_strips = strips(&devices[2]);
    let p_strips = cut_like(strips(&devices[3]), &n_strips)?;
    let mut latches: BTreeMap<Vec<(&str, Nm)>, Vec<((usize, Nm), Vec<Placed>, Vec<Placed>, Routing)>> = BTreeMap::new();
    let mut out = Vec::new();
    for (_, upper, lower, sense) in sense_options {
        let feeds: Vec<(&'static str, Nm)> = floor
            .terms(&lower, false, &[])
            .into_iter()
            .filter(|t| latch_nets.contains(t.net) && !is_bus(t.net))
            .map(|t| (t.net, t.x))
            .take(1)
            .collect();
        if !latches.contains_key(&feeds) {
            let mut blocks = walls.to_vec();
            blocks.extend(feeds.iter().map(|&(net, x)| Block { net, x, half: m.stub / 2 }));
            let mut found = Vec::new();
            match floor.pair_options(&n_strips, &p_strips, &blocks) {
                Ok(options) => {
                    for option in options {
                        let (pn, pp): (Vec<Placed>, Vec<Placed>) = option.into_iter().unzip();
                        let mut terms = floor.terms(&pn, true, &buses);
                        terms.extend(floor.terms(&pp, false, &buses));
                        terms.extend(feeds.iter().map(|&(net, x)| Term { net, x, top: true }));
                        terms.extend([
                            Term { net: "D", x: x_d, top: true },
                            Term { net: "D", x: x_d, top: false },
                            Term { net: "D_B", x: x_db, top: true },
                        ]);
                        let walls2: Vec<(&str, Nm)> =
                            floor.terms(&pn, true, &[]).iter().filter(|t| is_bus(t.net)).map(|t| (t.net, t.x)).collect();
                        match route(m, "latch channel", &terms, &[], &walls2, &[]) {
                            Ok(r) => found.push(((r.count, r.length), pn, pp, r)),
                            Err(e) => refusal = e,
                        }
                    }
                }
                Err(e) => refusal = e,
            }
            found.sort_by_key(|f| f.0);
            found.truncate(2);
            latches.insert(feeds.clone(), found);
        }
        for (_, pn, pp, latch) in &latches[&feeds] {
            out.push(Plan {
                rows: [upper.clone(), lower.clone(), pn.clone(), pp.clone()],
                sense: sense.clone(),
                latch: latch.clone(),
                feeds: feeds.clone(),
            });
            if out.len() == PLANS {
                return Ok(out);
            }
        }
    }
    if out.is_empty() {
        return Err(refusal);
    }
    Ok(out)
}

/// Draws a plan and checks it.
fn draw(kit: &Kit, floor: &Floor, sizes: &SenseSizes, plan: &Plan, strap: Nm, vss_strap: Nm, least: Option<Nm>) -> Result<Sense, String> {
    let m = floor.m;
    let crossing = floor.crossing;
    let pitch = crossing.pitch;
    let c = crossing.centre();
    let (x_d, x_db) = (floor.x_data(-1), floor.x_data(1));
    let feeds = &plan.feeds;
    let (levels1, count1) = (&plan.sense.routing.levels, plan.sense.routing.count);
    let (levels2, count2) = (&plan.latch.levels, plan.latch.count);
    let upper = draw_row(kit, floor, &plan.rows[0])?;
    let lower = draw_row(kit, floor, &plan.rows[1])?;
    let latch_n = draw_row(kit, floor, &plan.rows[2])?;
    let latch_p = draw_row(kit, floor, &plan.rows[3])?;

    // Heights from the bottom edge
    let edge_tap = m.nwell_keep + NWELL_NTAP_ENCLOSURE.value;
    let pitch_l = m.level_pitch;
    let y4 = edge_tap + m.tap + m.tap_gap + latch_p.w_max;
    let low2 = y4 + latch_p.face + m.clear;
    let y3 = low2 + (count2.max(1) as Nm - 1) * pitch_l + m.clear + latch_n.face;
    let shared = y3 + latch_n.w_max + m.tap_gap;
    let y2 = shared + m.tap + m.tap_gap + lower.w_max;
    let low1 = y2 + lower.face + m.clear;
    let y1 = low1 + (count1.max(1) as Nm - 1) * pitch_l + m.clear + upper.face;
    let top_tap = y1 + upper.w_max + m.tap_gap;
    let enclose = NWELL_NTAP_ENCLOSURE.value;
    let caps = draw_caps(kit, &m, crossing, sizes.bitline_cap, top_tap + m.tap + enclose)?;
    let height = match least {
        Some(h) if h < caps.top => {
            return Err(format!("the capacitor row needs {:.3} um, over the height of {:.3} um", to_um(caps.top), to_um(h)))
        }
        Some(h) => h,
        None => caps.top,
    };
    let level_y = |low: Nm, count: usize, level: usize| low + (count as Nm - 1 - level as Nm) * pitch_l;

    // Rows in place: (row, flipped, y of the diffusions' face side)
    let rows: [(&Row, bool, Nm); 4] = [(&upper, true, y1), (&lower, false, y2), (&latch_n, true, y3), (&latch_p, false, y4)];
    let cell_y = |flip: bool, y0: Nm, y: Nm| if flip { y0 - y } else { y0 + y };
    let mut canvas = Canvas::default();
    let mut gates = caps.gates.clone();
    canvas.place(&caps.canvas, false, 0);
    for &(row, flip, y0) in &rows {
        canvas.place(&row.canvas, flip, y0);
        for (name, r) in &row.gates {
            let r = if flip { Rect::new(r.x0, y0 - r.y1, r.x1, y0 - r.y0) } else { r.shift(0, y0) };
            gates.push((name.clone(), r));
        }
    }
    let vias_of = |index: usize| -> Vec<(&'static str, Nm, Nm)> {
        let (row, flip, y0) = rows[index];
        row.vias.iter().map(|&(net, x, y)| (net, x, cell_y(flip, y0, y))).collect()
    };

    // Taps, rails and wells
    let mut x_exempt: Vec<(Layer, Rect)> = Vec::new();
    let top_rail = draw_tap(kit, &m, &mut canvas, pitch, true, top_tap, (y1 + upper.w_max + m.implant, top_tap + m.tap + m.implant))?;
    let vss_rail = draw_tap(kit, &m, &mut canvas, pitch, false, shared, (y3 + latch_n.w_max + m.implant, y2 - lower.w_max - m.implant))?;
    let bottom_rail = draw_tap(kit, &m, &mut canvas, pitch, true, edge_tap, (edge_tap - m.implant, y4 - latch_p.w_max - m.implant))?;
    x_exempt.extend([top_rail, vss_rail, bottom_rail, caps.rail].map(|r| (Layer::Met1, r)));
    for index in [0, 3] {
        let (row, flip, y0) = rows[index];
        let wells = bbox(row.canvas.cell.on(Layer::Nwell)).ok_or("a pfet row has no n-well")?;
        let face = cell_y(flip, y0, wells.y1);
        let well = if flip {
            Rect::new(m.nwell_keep, face, pitch - m.nwell_keep, top_tap + m.tap + enclose)
        } else {
            Rect::new(m.nwell_keep, edge_tap - enclose, pitch - m.nwell_keep, face)
        };
        canvas.cell.add(Layer::Nwell, well);
    }

    // Stubs, via2 landings and tracks
    let mut stubs: Vec<(&str, Nm, Nm, Nm)> = Vec::new();
    let mut lands: Vec<(&str, Nm, Nm)> = Vec::new();
    let mut tracks: Vec<(&str, Nm, Nm, Nm)> = Vec::new();
    let mut channel = |terms: &[(&'static str, Nm, Nm)], levels: &BTreeMap<&str, usize>, low: Nm, count: usize| {
        let nets: BTreeSet<&str> = terms.iter().map(|t| t.0).collect();
        for net in nets {
            let own: Vec<&(&str, Nm, Nm)> = terms.iter().filter(|t| t.0 == net).collect();
            let wire = whole(net);
            match levels.get(net) {
                Some(&level) => {
                    let y = level_y(low, count, level);
                    for t in &own {
                        if t.2 != y {
                            stubs.push((wire, t.1, t.2, y));
                        }
                        lands.push((wire, t.1, y));
                    }
                    let lo = own.iter().map(|t| t.1).min().unwrap();
                    let hi = own.iter().map(|t| t.1).max().unwrap();
                    tracks.push((wire, lo, hi, y));
                }
                None => {
                    let lo = own.iter().map(|t| t.2).min().unwrap();
                    let hi = own.iter().map(|t| t.2).max().unwrap();
                    stubs.push((wire, own[0].1, lo, hi));
                }
            }
        }
    };
    let not_bus = |v: &&(&str, Nm, Nm)| !is_bus(v.0);
    let half = |&(net, x, y): &(&'static str, Nm, Nm)| match HALVES.iter().find(|h| h.0 == net) {
        Some(h) => (if x < c { h.1 } else { h.2 }, x, y),
        None => (net, x, y),
    };
    let mut sense_terms: Vec<(&'static str, Nm, Nm)> = vias_of(0).iter().filter(not_bus).map(half).collect();
    sense_terms.extend(vias_of(1).iter().filter(not_bus).map(half));

    // Latch nodes cross over at the centre on met1. Where their levels are
    // two or more apart, each net leaves its level on one side of the centre
    // and reaches the other on the other side, met1 half a level inside;
    // else each crosses at the level its left half leaves from, the via1
    // stacked under that half's last via2.
    let (near, far) = (plan.sense.near, plan.sense.far);
    let (upper_half, lower_half) = if levels1["OUTA<"] < levels1["OUTB<"] { (HALVES[0], HALVES[1]) } else { (HALVES[1], HALVES[0]) };
    let (y_up, y_down) = (level_y(low1, count1, levels1[upper_half.1]), level_y(low1, count1, levels1[lower_half.1]));
    sense_terms.extend([
        (upper_half.1, c - near, y_up),
        (upper_half.2, c + far, y_down),
        (lower_half.1, c - far, y_down),
        (lower_half.2, c + near, y_up),
    ]);
    let inset = if y_up - y_down >= 2 * pitch_l { snap_up(pitch_l / 2) } else { 0 };
    let mut crossover = Vec::new();
    for (net, from, to, start, y, end) in [
        (upper_half.0, c - near, c + far, y_up, y_up - inset, y_down),
        (lower_half.0, c - far, c + near, y_down, y_down + inset, y_up),
    ] {
        for x in [from, to] {
            canvas.cell.add(Layer::Via1, Rect::centred(x, y, m.via1, m.via1));
            canvas.wire(Layer::Met2, net, Rect::centred(x, y, m.via1_cover.0, m.via1_cover.1));
        }
        let (half_w, half_h) = (m.via1_cover.0 / 2, m.via1_cover.1 / 2);
        canvas.wire(Layer::Met1, net, Rect::new(from - half_w, y - half_h, to + half_w, y + half_h));
        if start != y {
            crossover.push((net, from, start, y));
        }
        crossover.push((net, to, y, end));
    }
    channel(&sense_terms, levels1, low1, count1);
    let mut latch_terms: Vec<(&'static str, Nm, Nm)> = vias_of(2).iter().filter(not_bus).copied().collect();
    latch_terms.extend(vias_of(3).iter().filter(not_bus).copied());
    for &(net, x) in feeds {
        let from = vias_of(1).iter().find(|v| v.0 == net && v.1 == x).map(|v| v.2).expect("feed via");
        latch_terms.push((net, x, from));
    }
    latch_terms.extend([("D", x_d, height), ("D", x_d, 0), ("D_B", x_db, height)]);
    channel(&latch_terms, levels2, low2, count2);
    stubs.extend(crossover);

    // Buses over the rows
    let mut bus_ys: BTreeMap<&str, Nm> = BTreeMap::new();
    for &(net, host) in &BUSES {
        let (row, flip, y0) = rows[host];
        let taken = bus_ys.values().filter(|&&y| (y - cell_y(flip, y0, row.back - m.clear)).abs() < pitch_l).count() as Nm;
        let y = cell_y(flip, y0, row.back - m.clear - taken * pitch_l);
        bus_ys.insert(net, y);
        for index in 0..4 {
            for v in vias_of(index).iter().filter(|v| v.0 == net) {
                stubs.push((net, v.1, v.2, y));
                lands.push((net, v.1, y));
            }
        }
    }

    // Bitlines up to the capacitors' gate vias and on to the top edge
    let jog = caps.gate_y;
    for net in ["RBL", "RBL_B"] {
        let pin_x = crossing.x_of(net).expect("a crossing net");
        let via = vias_of(0)
            .into_iter()
            .filter(|v| v.0 == net)
            .min_by_key(|v| (v.1 - pin_x).abs())
            .ok_or_else(|| format!("{} has no via in the upper sense row", net))?;
        stubs.push((net, via.1, via.2, jog + m.stub / 2));
        canvas.wire(Layer::Met2, net, Rect::new(via.1.min(pin_x) - m.stub / 2, jog - m.stub / 2, via.1.max(pin_x) + m.stub / 2, jog + m.stub / 2));
        stubs.push((net, pin_x, jog, height));
    }

    // Q down to the bottom edge
    let q = vias_of(3).into_iter().filter(|v| v.0 == "Q").min_by_key(|v| v.2).ok_or("Q has no via in the latch pfets")?;
    stubs.push(("Q", q.1, q.2, 0));

    for &(net, x, ya, yb) in &stubs {
        canvas.stub(&m, net, x, ya, yb);
    }
    let mut landed: BTreeMap<(&str, Nm), Vec<Nm>> = BTreeMap::new();
    for &(net, x, y) in &lands {
        landed.entry((net, y)).or_default().push(x);
    }
    for ((net, y), mut xs) in landed {
        xs.sort();
        xs.dedup();
        let mut cluster = vec![xs[0]];
        for x in xs.into_iter().skip(1).chain([Nm::MAX]) {
            if x != Nm::MAX && x - cluster[cluster.len() - 1] < m.via2_cover.0 + kit.rules.met2_space.value {
                cluster.push(x);
                continue;
            }
            // Nearest the centre line, so that mirrored nets land alike
            let at = *cluster.iter().min_by_key(|&&x| ((x - c).abs(), x)).unwrap();
            canvas.via2(&m, net, at, y);
            if cluster.len() > 1 {
                let (half_w, half_h) = (m.via2_cover.0 / 2, m.via2_cover.1 / 2);
                canvas.wire(Layer::Met2, net, Rect::new(cluster[0] - half_w, y - half_h, cluster[cluster.len() - 1] + half_w, y + half_h));
            }
            cluster = vec![x];
        }
    }
    for &(net, lo, hi, y) in &tracks {
        let (mut x0, mut x1) = (lo - m.track / 2, hi + m.track / 2);
        if x1 - x0 < m.track_length {
            let mid = snap_down((x0 + x1) / 2);
            x0 = mid - m.track_length / 2;
            x1 = x0 + m.track_length;
        }
        canvas.wire(Layer::Met3, net, Rect::new(x0, y - m.track / 2, x1, y + m.track / 2));
    }
    let mut bus_rects = BTreeMap::new();
    for (&net, &y) in &bus_ys {
        let bus = Rect::new(0, y - m.track / 2, pitch, y + m.track / 2);
        canvas.wire(Layer::Met3, net, bus);
        x_exempt.push((Layer::Met3, bus));
        bus_rects.insert(net, bus);
    }

    // VDD rails and VSS rails joined at both sides
    for (net, x, rails) in [
        ("VDD", strap, [bottom_rail, top_rail]),
        ("VDD", pitch - strap, [bottom_rail, top_rail]),
        ("VSS", vss_strap, [vss_rail, caps.rail]),
        ("VSS", pitch - vss_strap, [vss_rail, caps.rail]),
    ] {
        for rail in rails {
            let y = rail.centre().y;
            canvas.cell.add(Layer::Via1, Rect::centred(x, y, m.via1, m.via1));
            canvas.wire(Layer::Met2, net, Rect::centred(x, y, m.via1_cover.0, m.via1_cover.1));
        }
        let half = m.via1_cover.0 / 2;
        canvas.wire(Layer::Met2, net, Rect::new(x - half, rails[0].centre().y, x + half, rails[1].centre().y));
    }

    // Pins
    let mut cell = canvas.cell.clone();
    cell.name = "nvsense".to_string();
    let end = edge_space(kit, Layer::Met2) + m.stub;
    let mut y_exempt: Vec<(Layer, Rect)> = Vec::new();
    let mut edge_pin = |cell: &mut Cell, net: &str, x: Nm, top: bool| {
        let r = if top { Rect::new(x - m.stub / 2, height - end, x + m.stub / 2, height) } else { Rect::new(x - m.stub / 2, 0, x + m.stub / 2, end) };
        cell.pin(net, Layer::Met2, r);
        y_exempt.push((Layer::Met2, Rect::new(r.x0, 0, r.x1, height)));
    };
    for net in CROSSING {
        edge_pin(&mut cell, net, crossing.x_of(net).unwrap(), true);
    }
    edge_pin(&mut cell, "D", x_d, false);
    edge_pin(&mut cell, "Q", q.1, false);
    for (net, bus) in &bus_rects {
        cell.pin(net, Layer::Met3, *bus);
    }
    cell.pin("VDD", Layer::Met1, top_rail);
    cell.pin("VDD", Layer::Met1, bottom_rail);
    cell.pin("VSS", Layer::Met1, vss_rail);
    cell.pin("VSS", Layer::Met1, caps.rail);

    // Inner nets named where they are widest
    let inner: BTreeSet<&str> = canvas.wires.iter().map(|w| w.net.as_str()).filter(|n| !SENSE_PORTS.contains(n)).collect();
    for net in inner {
        let rank = |w: &&Wire| match w.layer {
            Layer::Met3 => 0,
            Layer::Met2 => 1,
            _ => 2,
        };
        let wire = canvas.wires.iter().filter(|w| w.net == net).min_by_key(|w| (rank(w), -w.rect.width())).unwrap();
        cell.label(net, wire.layer, wire.rect.centre());
    }

    // Own checks: spacing by net, the side edges, the top and bottom edges
    check_wires(kit, &canvas.wires)?;
    for s in &cell.shapes {
        let keep = edge_space(kit, s.layer);
        let exempt = |list: &[(Layer, Rect)]| list.iter().any(|(l, r)| *l == s.layer && r.contains(&s.rect));
        if !exempt(&x_exempt) && (s.rect.x0 < keep || s.rect.x1 > pitch - keep) {
            return Err(format!("{} at {} is within {} nm of a side edge", s.layer, s.rect, keep));
        }
        if !exempt(&y_exempt) && (s.rect.y0 < keep || s.rect.y1 > height - keep) {
            return Err(format!("{} at {} is within {} nm of the top or bottom edge", s.layer, s.rect, keep));
        }
    }
    if cell.extent() != Some(Rect::new(0, 0, pitch, height)) {
        return Err(format!("the cell's extent {:?} is not its outline", cell.extent()));
    }

    Ok(Sense {
        cell,
        schematic: super::slice::sense_schematic(sizes),
        height,
        gates,
        wires: canvas.wires.into_iter().map(|w| (w.layer, w.net, w.rect)).collect(),
    })
}

/// The least pitch, in steps of 10 nm down from `from`, at which the cell
/// still draws for the given crossing offsets.
pub fn least_pitch(kit: &Kit, sizes: &SenseSizes, bitline: Nm, data: Nm, from: Nm) -> Result<Nm, String> {
    let fits = |pitch: Nm| nvsense(kit, sizes, &Crossing { pitch, bitline, data }).is_ok();
    if !fits(from) {
        return nvsense(kit, sizes, &Crossing { pitch: from, bitline, data }).map(|_| from);
    }
    let mut pitch = from;
    while pitch > 10 && fits(pitch - 10) {
        pitch -= 10;
    }
    Ok(pitch)
}

// ------------------------------------------------------------------------------
// Two copies abutted
// ------------------------------------------------------------------------------

/// A net of copy `bit`: the shared nets keep their names.
fn bit_net(net: &str, bit: usize) -> String {
    if bit == 0 || SHARED.contains(&net) {
        net.to_string()
    } else {
        format!("{}_{}", net, bit)
    }
}

/// Two copies at the pitch, flat: the second copy's per-bit nets renamed,
/// the shared nets joined by abutment.
pub fn nvsense_x2(sense: &Sense, crossing: &Crossing) -> Sense {
    let mut cell = Cell::new("nvsense_x2");
    let mut ports: Vec<String> = Vec::new();
    let mut devices = Vec::new();
    let mut gates = Vec::new();
    let mut wires = Vec::new();
    for bit in 0..2 {
        let dx = bit as Nm * crossing.pitch;
        for s in &sense.cell.shapes {
            cell.add(s.layer, s.rect.shift(dx, 0));
        }
        for p in &sense.cell.pins {
            cell.pin(&bit_net(&p.net, bit), p.layer, p.rect.shift(dx, 0));
        }
        for l in &sense.cell.labels {
            cell.label(&bit_net(&l.net, bit), l.layer, Point::new(l.at.x + dx, l.at.y));
        }
        for port in SENSE_PORTS {
            let name = bit_net(port, bit);
            if !ports.contains(&name) {
                ports.push(name);
            }
        }
        for Device::Mos(m) in &sense.schematic.devices {
            let mut m = m.clone();
            m.name = if bit == 0 { m.name } else { format!("{}_{}", m.name, bit) };
            for net in [&mut m.drain, &mut m.gate, &mut m.source, &mut m.body] {
                *net = bit_net(net, bit);
            }
            devices.push(Device::Mos(m));
        }
        gates.extend(sense.gates.iter().map(|(n, r)| (bit_net(n, bit), r.shift(dx, 0))));
        wires.extend(sense.wires.iter().map(|(l, n, r)| (*l, bit_net(n, bit), r.shift(dx, 0))));
    }
    let refs: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    let mut schematic = Subckt::new("nvsense_x2", &refs);
    schematic.devices = devices;
    Sense { cell, schematic, height: sense.height, gates, wires }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    fn metrics() -> Metrics {
        Metrics::of(&kit::by_name("sky130A").unwrap(), 500)
    }

    fn term(net: &'static str, x: Nm, top: bool) -> Term {
        Term { net, x, top }
    }

    #[test]
    fn pitch_of_the_default_devices() {
        let m = metrics();
        assert_eq!(m.step, 395);
        assert_eq!(m.sd(150), 640);
        assert_eq!(m.sd(500), 290);
        assert_eq!(m.apart, 350);
        assert_eq!(m.level_pitch, 630);
    }

    #[test]
    fn strips_join_where_a_column_and_a_size_are_shared() {
        use Hook::*;
        let size = MosSize { w: 420, l: 150, fingers: 1 };
        let wide = MosSize { w: 840, ..size };
        let a = dev("A", N, size, ("X", Via), ("G", Via), ("VSS", Supply));
        let b = dev("B", N, size, ("VSS", Supply), ("H", Via), ("Y", Via));
        assert_eq!(strips(&[a, b]).len(), 1);
        assert_eq!(strips(&[a, b])[0].cols.len(), 3);
        assert_eq!(strips(&[a, Dev { size: wide, ..b }]).len(), 2);
        assert_eq!(strips(&[b, a]).len(), 2);
        let two = dev("T", N, MosSize { fingers: 2, ..size }, ("VSS", Supply), ("G", Via), ("Z", Bar));
        let cols: Vec<&str> = strips(&[two])[0].cols.iter().map(|c| c.0).collect();
        assert_eq!(cols, ["VSS", "Z", "VSS"]);
        assert_eq!(mirrored(&[a])[0].left.0, "VSS");
        assert_eq!(partner("OUTA"), "OUTB");
        assert_eq!(partner("MIB"), "MIA");
        assert_eq!(partner("CAP"), "CAP");
    }

    #[test]
    fn rows_cut_alike_or_refused() {
        let s = SenseSizes::default();
        let n = strips(&latch_n(&s));
        let p = cut_like(strips(&latch_p(&s)), &n).unwrap();
        let counts = |v: &[Strip]| v.iter().map(|s| s.gates.len()).collect::<Vec<_>>();
        assert_eq!(counts(&p), counts(&n));
        assert_eq!(counts(&n), [4, 1, 3]);
        let short = &n[..2];
        assert!(cut_like(strips(&latch_p(&s)), short).is_err());
        let long: Vec<Strip> = n.iter().chain(&n[..1]).cloned().collect();
        assert!(cut_like(strips(&latch_p(&s)), &long).is_err());
        assert_eq!(permutations(3).len(), 6);
        assert_eq!(permutations(3).iter().collect::<BTreeSet<_>>().len(), 6);
    }

    #[test]
    fn the_upper_stub_takes_the_higher_track() {
        let m = metrics();
        let ab = [term("A", 0, true), term("B", 0, false), term("A", 2000, false), term("B", 3000, true)];
        let r = route(&m, "t", &ab, &[], &[], &[]).unwrap();
        assert!(r.levels["A"] < r.levels["B"]);
        assert_eq!(r.count, 2);
        let ba = [term("B", 0, true), term("A", 0, false), term("A", 2000, false), term("B", 3000, true)];
        let r = route(&m, "t", &ba, &[], &[], &[]).unwrap();
        assert!(r.levels["B"] < r.levels["A"]);

        // Stubs that meet in both orders need no order once they are apart
        let crossed = |d: Nm| [term("A", 0, true), term("B", d, false), term("B", 2000, true), term("A", 2000 + d, false)];
        assert!(route(&m, "t", &crossed(350), &[], &[], &[]).is_ok());
        assert!(route(&m, "t", &crossed(345), &[], &[], &[]).is_err());
    }

    #[test]
    fn a_cycle_of_tracks_is_refused() {
        let m = metrics();
        let terms = [term("A", 0, true), term("B", 0, false), term("B", 2000, true), term("A", 2000, false)];
        let err = route(&m, "t", &terms, &[], &[], &[]).unwrap_err();
        assert!(err.contains("no order"), "{}", err);
    }

    #[test]
    fn mirror_pairs_share_a_level_only_when_apart() {
        let m = metrics();
        let apart = [term("P", 0, true), term("P", 1000, false), term("Q", 3000, true), term("Q", 4000, false)];
        let r = route(&m, "t", &apart, &[], &[], &[("P", "Q")]).unwrap();
        assert_eq!(r.levels["P"], r.levels["Q"]);
        let overlap = [term("P", 0, true), term("P", 3000, false), term("Q", 1000, true), term("Q", 4000, false)];
        let r = route(&m, "t", &overlap, &[], &[], &[("P", "Q")]).unwrap();
        assert_ne!(r.levels["P"], r.levels["Q"]);
    }

    #[test]
    fn no_stub_beside_a_wall() {
        let m = metrics();
        let at = |x: Nm| [term("A", x, true), term("A", x + 2000, false)];
        assert!(route(&m, "t", &at(350), &[], &[("W", 0)], &[]).is_ok());
        assert!(route(&m, "t", &at(345), &[], &[("W", 0)], &[]).is_err());
        assert!(route(&m, "t", &at(-345), &[], &[("W", 0)], &[]).is_err());
        let side_by_side = [term("A", 0, true), term("B", 300, true), term("A", 2000, false), term("B", 4000, false)];
        assert!(route(&m, "t", &side_by_side, &[], &[], &[]).is_err());
    }

    #[test]
    fn wire_spacing_by_net() {
        let kit = kit::by_name("sky130A").unwrap();
        let wire = |net: &str, x0: Nm| Wire { layer: Layer::Met2, net: net.into(), rect: Rect::new(x0, 0, x0 + 140, 1000) };
        assert!(check_wires(&kit, &[wire("A", 0), wire("B", 280)]).is_ok());
        assert!(check_wires(&kit, &[wire("A", 0), wire("B", 275)]).is_err());
        assert!(check_wires(&kit, &[wire("B", 275), wire("A", 0)]).is_err());
        assert!(check_wires(&kit, &[wire("A", 0), wire("A", 140)]).is_ok());
        assert!(check_wires(&kit, &[wire("A", 0), wire("A", 200)]).is_err());
        let bridge = Wire { layer: Layer::Met2, net: "A".into(), rect: Rect::new(0, 0, 340, 1000) };
        assert!(check_wires(&kit, &[wire("A", 0), wire("A", 200), bridge]).is_ok());
        let other_layer = Wire { layer: Layer::Met3, ..wire("B", 150) };
        assert!(check_wires(&kit, &[wire("A", 0), other_layer]).is_ok());
    }

    #[test]
    fn the_tail_is_split_about_the_centre() {
        let mut s = SenseSizes::default();
        let tail = |s: &SenseSizes| lower_sense(s).unwrap().into_iter().find(|d| d.name == "MT").unwrap().size;
        assert_eq!(tail(&s), MosSize { w: 500, l: 150, fingers: 2 });
        s.tail = MosSize { w: 1200, l: 150, fingers: 4 };
        assert_eq!(tail(&s), s.tail);
        s.tail = MosSize { w: 1010, l: 150, fingers: 1 };
        assert!(lower_sense(&s).is_err());
        s.tail = MosSize { w: 1000, l: 150, fingers: 3 };
        assert!(lower_sense(&s).is_err());
    }
}
