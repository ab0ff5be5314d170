// ------------------------------------------------------------------------------
// logic.rs : static CMOS block in rows, routed on met2 and met3
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::circuit::{Device, Mos, MosModel, Subckt};
use crate::device::{body_tap, contact_row, mosfet_with_sd, sd_length, MosSize, NWELL_NTAP_ENCLOSURE};
use crate::geom::{bbox, snap_down, snap_up, to_um, Nm, Point, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::connect::{trace, whole, Traced};
use crate::layout::Cell;

use super::sense::edge_space;

// ------------------------------------------------------------------------------
// What is drawn
// ------------------------------------------------------------------------------

/// The devices of one logic gate, nfets and pfets, each list in drawing order.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub n: Vec<String>,
    pub p: Vec<String>,
}

impl Group {
    pub fn of(n: &[&str], p: &[&str]) -> Group {
        Group { n: n.iter().map(|s| s.to_string()).collect(), p: p.iter().map(|s| s.to_string()).collect() }
    }
}

/// A net that leaves the block at its right edge over a y range: a bus on
/// met3 or a supply rail on met1.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub net: String,
    pub layer: Layer,
    pub y0: Nm,
    pub y1: Nm,
}

impl Edge {
    fn centre(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }
}

/// A block to draw: the schematic, its gates in bands from the bottom, each
/// band an nfet row and a pfet row facing one channel, and what leaves it.
#[derive(Clone, Debug)]
pub struct Spec {
    pub name: String,
    pub schematic: Subckt,
    pub bands: Vec<Vec<Group>>,
    pub edges: Vec<Edge>,
    /// Nets pinned on their own track inside the block.
    pub pins: Vec<String>,
    pub height: Nm,
    /// Widest finger of an nfet and of a pfet.
    pub finger_n: Nm,
    pub finger_p: Nm,
}

/// A drawn block: it spans x = 0 to `width` and y = 0 to `height`.
#[derive(Clone, Debug)]
pub struct Block {
    pub cell: Cell,
    pub width: Nm,
    pub height: Nm,
    /// Drawn met3 track length of each routed net.
    pub track_length: BTreeMap<String, Nm>,
}

/// How many net orders the router tries before it gives up.
const ROUTE_TRIES: usize = 60;

/// Riser places tried for a net whose terminals lie in more than one band.
const RISER_PLACES: usize = 120;

// ------------------------------------------------------------------------------
// Rules and pitches
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug)]
struct Metrics {
    /// Slot pitch: a via with its cover and a passing stub of another net,
    /// and half the gate pitch of a 0.5 um gate.
    step: Nm,
    sd_min: Nm,
    mcon: Nm,
    via1: Nm,
    via2: Nm,
    /// met1 and met2 over a via1 with an mcon under it, along x and y.
    via1_cover: (Nm, Nm),
    /// met2 under a via2.
    via2_cover: (Nm, Nm),
    stub: Nm,
    track: Nm,
    level_pitch: Nm,
    /// A track's centre to the nearest via1 cover of a row.
    clear: Nm,
    tap: Nm,
    tap_gap: Nm,
    rail: Nm,
    track_length: Nm,
    diff_space: Nm,
    implant: Nm,
    /// Pitch of the jogs and straps at the right edge.
    column: Nm,
}

impl Metrics {
    fn of(kit: &Kit) -> Metrics {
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
        let sd_min = sd_length(r);
        let step = snap_up(((sd_min + 500 + 1) / 2).max(stub / 2 + keep));
        let track = (r.via2_size.value + 2 * r.met3_via2_enclosure.value).max(r.met3_width.value);
        let implant = r.implant_diff_enclosure.value;
        Metrics {
            step,
            sd_min,
            mcon: r.mcon_size.value,
            via1: r.via1_size.value,
            via2: r.via2_size.value,
            via1_cover,
            via2_cover,
            stub,
            track,
            level_pitch: track + r.met3_space.value,
            clear: space + via2_cover.1 / 2,
            tap: r.licon_size.value + 2 * r.licon_tap_enclosure_end.value,
            tap_gap: r.diff_tap_space_mv.value.max(2 * implant),
            rail: (r.mcon_size.value + 2 * r.met1_mcon_enclosure_end.value).max(track),
            track_length: snap_up(((r.met3_min_area_nm2 + track as i128 - 1) / track as i128) as Nm),
            diff_space: r.diff_tap_space_mv.value,
            implant,
            column: snap_up(via2_cover.0.max(via1_cover.0) + space),
        }
    }

    /// Slots between a gate and its columns for a gate of length `l`.
    fn span(&self, l: Nm) -> Nm {
        (self.sd_min + l + 2 * self.step - 1) / (2 * self.step)
    }

    fn x(&self, slot: Nm) -> Nm {
        slot * self.step
    }
}

/// Least space between two unjoined shapes of a routed layer.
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

/// Cuts that join a metal to the layers above and below.
fn cuts_of(layer: Layer) -> &'static [Layer] {
    match layer {
        Layer::Met1 => &[Layer::Mcon, Layer::Via1],
        Layer::Met2 => &[Layer::Via1, Layer::Via2],
        Layer::Met3 => &[Layer::Via2],
        _ => &[],
    }
}

/// What every shape but the edge nets keeps from the right edge: the whole
/// space of each metal, wide metal's on met1 to met3, because the neighbour
/// (a slice's cage) reaches its own edge there.
pub fn right_keep(kit: &Kit, layer: Layer) -> Nm {
    let r = kit.rules;
    match layer {
        Layer::Li1 => r.li_space.value,
        Layer::Met1 => r.met1_wide_space.value,
        Layer::Met2 => r.met2_wide_space.value,
        Layer::Met3 => r.met3_wide_space.value,
        Layer::Mcon => r.mcon_space.value,
        Layer::Via1 => r.via1_space.value,
        Layer::Via2 => r.via2_space.value,
        other => edge_space(kit, other),
    }
}

// ------------------------------------------------------------------------------
// Named shapes and their clashes
// ------------------------------------------------------------------------------

type Named = (Layer, String, Rect);

/// Edge distance of two rectangles along the axis that parts them most.
fn apart(a: &Rect, b: &Rect) -> Nm {
    (a.x0 - b.x1).max(b.x0 - a.x1).max(a.y0 - b.y1).max(b.y0 - a.y1)
}

const BIN: Nm = 2_000;

/// Routed-layer shapes with their nets, binned along x.
#[derive(Clone, Debug, Default)]
struct Plane {
    shapes: Vec<Named>,
    bins: BTreeMap<Nm, Vec<usize>>,
}

impl Plane {
    fn add(&mut self, layer: Layer, net: &str, rect: Rect) {
        let k = self.shapes.len();
        self.shapes.push((layer, net.to_string(), rect));
        for b in rect.x0.div_euclid(BIN)..=rect.x1.div_euclid(BIN) {
            self.bins.entry(b).or_default().push(k);
        }
    }

    fn near(&self, rect: &Rect, margin: Nm) -> Vec<usize> {
        let mut out: BTreeSet<usize> = BTreeSet::new();
        for b in (rect.x0 - margin).div_euclid(BIN)..=(rect.x1 + margin).div_euclid(BIN) {
            if let Some(list) = self.bins.get(&b) {
                out.extend(list.iter().filter(|&&k| apart(&self.shapes[k].2, rect) < margin));
            }
        }
        out.into_iter().collect()
    }

    /// Why `rect` of `net` can't be drawn among the plane's shapes and the
    /// other shapes of its own route: a short, another net's cut under it, or
    /// a space under the layer's, between two nets or across an unfilled
    /// gap of one.
    fn clash(&self, kit: &Kit, net: &str, layer: Layer, rect: &Rect, own: &[Named]) -> Option<String> {
        let space = space_of(kit, layer)?;
        let margin = space.max(kit.rules.met3_space.value) + 1;
        let near: Vec<&Named> = self.near(rect, margin).into_iter().map(|k| &self.shapes[k]).chain(own.iter().filter(|o| o.2 != *rect || o.0 != layer)).collect();
        let filled = |between: &Rect| near.iter().any(|f| f.0 == layer && f.1 == net && f.2.contains(between));
        for (l, other_net, other) in &near {
            let other_net_differs = other_net != net;
            let d = apart(rect, other);
            let bad = if *l == layer {
                if d <= 0 {
                    other_net_differs
                } else if d < space {
                    let (x0, x1) = (rect.x1.min(other.x1), rect.x0.max(other.x0));
                    let (y0, y1) = (rect.y1.min(other.y1), rect.y0.max(other.y0));
                    other_net_differs || !filled(&Rect::new(x0.min(x1), y0.min(y1), x0.max(x1), y0.max(y1)))
                } else {
                    false
                }
            } else {
                other_net_differs && cuts_of(layer).contains(l) && rect.overlaps(other)
            };
            if bad {
                return Some(format!("{} of {} at {} meets {} of {} at {}", layer, net, rect, l, other_net, other));
            }
        }
        None
    }

    fn clean(&self, kit: &Kit, shapes: &[Named]) -> Option<String> {
        shapes.iter().find_map(|(layer, net, rect)| self.clash(kit, net, *layer, rect, shapes))
    }
}

// ------------------------------------------------------------------------------
// Strips
// ------------------------------------------------------------------------------

const N: MosModel = MosModel::Nfet1v8;
const P: MosModel = MosModel::Pfet1v8;

/// How a column or a gate is wired.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Hook {
    /// mcon and via1 to a met2 stub
    Via,
    /// li1 strap to the row's tap
    Supply,
    /// inner node of a stack, the diffusion alone
    Bare,
}

/// Devices on one diffusion, gates at one pitch, listed left to right.
#[derive(Clone, Debug)]
struct Strip {
    model: MosModel,
    w: Nm,
    l: Nm,
    span: Nm,
    cols: Vec<String>,
    /// Net and device of each gate.
    gates: Vec<(String, String)>,
    /// Slot of column 0.
    first: Nm,
}

impl Strip {
    fn last(&self) -> Nm {
        self.first + 2 * self.span * self.gates.len() as Nm
    }

    fn col_slot(&self, i: usize) -> Nm {
        self.first + 2 * self.span * i as Nm
    }

    fn gate_slot(&self, i: usize) -> Nm {
        self.first + (2 * i as Nm + 1) * self.span
    }

    fn sd(&self, m: &Metrics) -> Nm {
        2 * self.span * m.step - self.l
    }

    /// Diffusion past the centre of an end column. A source or drain drawn
    /// longer than the least, to keep a short gate on the slot pitch, is cut
    /// back to the least at the strip's two ends.
    fn end(&self, m: &Metrics) -> Nm {
        snap_up(m.sd_min / 2)
    }

    fn trim(&self, m: &Metrics) -> Nm {
        self.sd(m) / 2 - self.end(m)
    }

    fn joins(&self, next: &Strip) -> bool {
        self.model == next.model && self.w == next.w && self.l == next.l && self.cols.last() == next.cols.first()
    }
}

/// Least slots between the last column of one strip and the first of the next.
fn gap(m: &Metrics, a: &Strip, b: &Strip) -> Nm {
    let need = m.diff_space + a.end(m) + b.end(m);
    (need + m.step - 1) / m.step
}

/// Fingers of a device of width `total`: the fewest of no more than
/// `widest` each, each on the 10 nm grid.
fn fingers(total: Nm, widest: Nm) -> Result<(Nm, u32), String> {
    let least = ((total + widest - 1) / widest).max(1);
    (least..least + 16)
        .find(|f| total % (10 * f) == 0)
        .map(|f| (total / f, f as u32))
        .ok_or_else(|| format!("a width of {} nm splits into no fingers of 10 nm steps under {} nm", total, widest))
}

/// The strips of one gate's devices in one row. Each device is turned so
/// that it shares a column with the strip before it (`before`, the row's
/// last) where it can, else so that it ends on a terminal of the next (`after`
/// past the gate's last).
fn group_strips(m: &Metrics, devices: &[&Mos], widest: Nm, before: Option<&Strip>, after: Option<&Mos>) -> Result<Vec<Strip>, String> {
    let mut out: Vec<Strip> = Vec::new();
    for (k, d) in devices.iter().enumerate() {
        let (w, f) = fingers(d.w * d.fingers as Nm, widest)?;
        let span = m.span(d.l);
        let tail = out.last().or(if k == 0 { before } else { None });
        let joinable = tail.filter(|t| t.model == d.model && t.w == w && t.l == d.l).and_then(|t| t.cols.last().cloned());
        let ends_on = |left: &str, right: &str| if f % 2 == 1 { right.to_string() } else { left.to_string() };
        let (left, right) = if joinable.as_deref() == Some(d.source.as_str()) {
            (d.source.clone(), d.drain.clone())
        } else if joinable.as_deref() == Some(d.drain.as_str()) {
            (d.drain.clone(), d.source.clone())
        } else {
            let next = devices.get(k + 1).copied().or(after);
            let shared = |end: String| next.is_some_and(|n| n.source == end || n.drain == end);
            if !shared(ends_on(&d.source, &d.drain)) && shared(ends_on(&d.drain, &d.source)) {
                (d.drain.clone(), d.source.clone())
            } else {
                (d.source.clone(), d.drain.clone())
            }
        };
        let mut cols = vec![left.clone()];
        let mut gates = Vec::new();
        for finger in 0..f {
            gates.push((d.gate.clone(), d.name.clone()));
            cols.push(if finger % 2 == 0 { right.clone() } else { left.clone() });
        }
        let strip = Strip { model: d.model, w, l: d.l, span, cols, gates, first: 0 };
        match out.last_mut() {
            Some(last) if last.joins(&strip) => {
                last.cols.extend(strip.cols.into_iter().skip(1));
                last.gates.extend(strip.gates);
            }
            _ => out.push(strip),
        }
    }
    Ok(out)
}

/// Places the gates of a band: each gate's first nfet strip and first pfet
/// strip at one slot, joined to the strip before where both rows allow it,
/// the gate's further strips packed after.
fn place_band(m: &Metrics, groups: &[(Vec<&Mos>, Vec<&Mos>)], widest: (Nm, Nm)) -> Result<[Vec<Strip>; 2], String> {
    let mut rows: [Vec<Strip>; 2] = [Vec::new(), Vec::new()];
    for (k, (n, p)) in groups.iter().enumerate() {
        let after = groups.get(k + 1);
        let built = [
            group_strips(m, n, widest.0, rows[0].last(), after.and_then(|g| g.0.first().copied()))?,
            group_strips(m, p, widest.1, rows[1].last(), after.and_then(|g| g.1.first().copied()))?,
        ];
        // Earliest slot of each row, and whether it joins there
        let earliest = |r: usize, s: &Strip| -> (Nm, Option<Nm>) {
            match rows[r].last() {
                None => (0, None),
                Some(t) if t.joins(s) => (t.last(), Some(t.last() + gap(m, t, s))),
                Some(t) => (t.last() + gap(m, t, s), None),
            }
        };
        let mut start = (0..2).filter_map(|r| built[r].first().map(|s| earliest(r, s).0)).max().unwrap_or(0);
        loop {
            let mut moved = false;
            for r in 0..2 {
                if let Some(s) = built[r].first() {
                    let (at, apart) = earliest(r, s);
                    if let Some(apart) = apart {
                        if start != at && start < apart {
                            start = apart;
                            moved = true;
                        }
                    }
                }
            }
            if !moved {
                break;
            }
        }
        for r in 0..2 {
            for (k, mut s) in built[r].clone().into_iter().enumerate() {
                if k == 0 {
                    if let Some(t) = rows[r].last_mut() {
                        if t.joins(&s) && t.last() == start {
                            t.cols.extend(s.cols.into_iter().skip(1));
                            t.gates.extend(s.gates);
                            continue;
                        }
                    }
                    s.first = start;
                } else {
                    let t = rows[r].last().expect("a strip before");
                    s.first = t.last() + gap(m, t, &s);
                }
                rows[r].push(s);
            }
        }
    }
    Ok(rows)
}

// ------------------------------------------------------------------------------
// Rows
// ------------------------------------------------------------------------------

/// A row of strips drawn gates up, the diffusions' tops at y = 0.
#[derive(Clone, Debug)]
struct Row {
    cell: Cell,
    named: Vec<Named>,
    /// Terminals: net, x, y of each via1.
    vias: Vec<(String, Nm, Nm)>,
    /// Poly over the channel of every finger, with its device and gate net.
    gates: Vec<(String, String, Rect)>,
    /// li1 over every column, with its net and hook.
    columns: Vec<(String, Hook, Rect)>,
    w_max: Nm,
    /// Top of the gate vias' covers, bottom of the column vias' covers.
    face: Nm,
    back: Nm,
    diff: Rect,
}

impl Row {
    /// Face-side edge of the row's n-wells, in its own frame.
    fn well_face(&self) -> Option<Nm> {
        self.cell.on(Layer::Nwell).map(|r| r.y1).max()
    }
}

fn via1_stack(m: &Metrics, cell: &mut Cell, named: &mut Vec<Named>, net: &str, x: Nm, y: Nm) {
    let mcon = Rect::centred(x, y, m.mcon, m.mcon);
    let via = Rect::centred(x, y, m.via1, m.via1);
    let cover = Rect::centred(x, y, m.via1_cover.0, m.via1_cover.1);
    cell.add(Layer::Mcon, mcon);
    cell.add(Layer::Via1, via);
    cell.add(Layer::Met1, cover);
    cell.add(Layer::Met2, cover);
    for (layer, rect) in [(Layer::Mcon, mcon), (Layer::Via1, via), (Layer::Met1, cover), (Layer::Met2, cover)] {
        named.push((layer, net.to_string(), rect));
    }
}

fn draw_row(kit: &Kit, m: &Metrics, model: MosModel, strips: &[Strip], hooks: &dyn Fn(&str) -> Hook) -> Result<Row, String> {
    let rules = kit.rules;
    let lic = rules.licon_size.value;
    let li_end = rules.li_licon_enclosure_end.value;
    let supply = if model == P { "VDD" } else { "VSS" };
    let w_max = strips.iter().map(|s| s.w).max().ok_or("a row holds no strip")?;
    let tap_middle = -w_max - m.tap_gap - m.tap / 2;
    let mut row = Row {
        cell: Cell::new("row"),
        named: Vec::new(),
        vias: Vec::new(),
        gates: Vec::new(),
        columns: Vec::new(),
        w_max,
        face: 0,
        back: 0,
        diff: Rect::new(0, 0, 1, 1),
    };
    let mut diffs = Vec::new();
    for s in strips {
        let sd = s.sd(m);
        let size = MosSize { w: s.w, l: s.l, fingers: s.gates.len() as u32 };
        let mut layout = mosfet_with_sd(kit, s.model, size, sd)?;
        let (dx, dy) = (m.x(s.first) - sd / 2, -s.w);
        let trimmed = Rect::new(layout.diff.x0 + s.trim(m), layout.diff.y0, layout.diff.x1 - s.trim(m), layout.diff.y1);
        for shape in layout.cell.shapes.iter_mut().filter(|sh| sh.layer == Layer::Diff && sh.rect == layout.diff) {
            shape.rect = trimmed;
        }
        layout.diff = trimmed;
        row.cell.merge(&layout.cell, dx, dy);
        diffs.push(layout.diff.shift(dx, dy));
        let pads: Vec<Point> = layout.gate_pads.iter().map(|p| p.shift(dx, dy).centre()).collect();
        let gate_y = pads[0].y;

        // Gates: the first of a run of one net takes a via, the rest are tied to it
        for (i, (net, device)) in s.gates.iter().enumerate() {
            let x = m.x(s.gate_slot(i));
            row.gates.push((device.clone(), net.clone(), Rect::new(x - s.l / 2, -s.w, x - s.l / 2 + s.l, 0)));
            let tied = i > 0 && s.gates[i - 1].0 == *net;
            if tied {
                let before = m.x(s.gate_slot(i - 1));
                row.cell.add(Layer::Mcon, Rect::centred(x, pads[i].y, m.mcon, m.mcon));
                row.named.push((Layer::Mcon, net.clone(), Rect::centred(x, pads[i].y, m.mcon, m.mcon)));
                let bar = Rect::new(before - m.via1_cover.0 / 2, pads[i].y - m.via1_cover.1 / 2, x + m.via1_cover.0 / 2, pads[i].y + m.via1_cover.1 / 2);
                row.cell.add(Layer::Met1, bar);
                row.named.push((Layer::Met1, net.clone(), bar));
            } else {
                via1_stack(m, &mut row.cell, &mut row.named, net, x, pads[i].y);
                row.vias.push((net.clone(), x, pads[i].y));
            }
        }

        // Columns
        for (i, net) in s.cols.iter().enumerate() {
            let li = if i % 2 == 0 { layout.sources[i / 2] } else { layout.drains[i / 2] }.shift(dx, dy);
            let x = m.x(s.col_slot(i));
            let hook = if net == supply { Hook::Supply } else { hooks(net) };
            row.columns.push((net.clone(), hook, li));
            match hook {
                Hook::Via => {
                    // Under the top contact, its cover parted from the gate vias' by the metal space
                    let below_gate = gate_y - m.via1_cover.1 - rules.met1_space.value.max(rules.met2_space.value);
                    let y = (li.y1 - li_end - lic / 2).min(below_gate);
                    if y - m.mcon / 2 < li.y0 {
                        return Err(format!("the {} column at {:.3} um is too short for a via under the gates", net, to_um(x)));
                    }
                    via1_stack(m, &mut row.cell, &mut row.named, net, x, y);
                    row.vias.push((net.clone(), x, y));
                }
                Hook::Supply => row.cell.add(Layer::Li1, Rect::new(li.x0, tap_middle, li.x1, li.y1)),
                Hook::Bare => {}
            }
        }
    }

    // Implant over every diffusion of the row, down to the tap's
    let implant = if model == P { Layer::Psdm } else { Layer::Nsdm };
    row.diff = bbox(&diffs).expect("a row holds strips");
    row.cell.add(implant, Rect::new(row.diff.x0 - m.implant, -w_max - m.implant, row.diff.x1 + m.implant, m.implant));
    let covers: Vec<Nm> = row.vias.iter().map(|v| v.2).collect();
    row.face = covers.iter().copied().max().ok_or("a row needs a via")? + m.via1_cover.1 / 2;
    row.back = covers.iter().copied().min().unwrap() - m.via1_cover.1 / 2;
    Ok(row)
}

// ------------------------------------------------------------------------------
// Routing
// ------------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Terminal {
    x: Nm,
    y: Nm,
    band: usize,
}

/// Shapes of one trunk at `y`: the met3 track over `xs`, a via2 on each
/// landing (landings closer than a via2 cover and a space share one, on a
/// met2 bar), and a met2 stub from each terminal to the track.
fn trunk(m: &Metrics, net: &str, y: Nm, terminals: &[&Terminal], extra: &[Nm], right: Option<Nm>) -> Vec<Named> {
    let mut out: Vec<Named> = Vec::new();
    let mut xs: Vec<Nm> = terminals.iter().map(|t| t.x).chain(extra.iter().copied()).collect();
    xs.sort();
    xs.dedup();
    let half = m.track / 2;
    let (mut x0, mut x1) = (xs[0] - half, xs[xs.len() - 1] + half);
    if let Some(edge) = right {
        x1 = edge;
    }
    if x1 - x0 < m.track_length {
        let mid = snap_down((x0 + x1) / 2);
        x0 = mid - m.track_length / 2;
        x1 = x0 + m.track_length;
    }
    out.push((Layer::Met3, net.to_string(), Rect::new(x0, y - half, x1, y + half)));
    let mut cluster: Vec<Nm> = Vec::new();
    for x in xs.iter().copied().chain([Nm::MAX]) {
        if let Some(&last) = cluster.last() {
            if x != Nm::MAX && x - last < m.via2_cover.0 + m.stub {
                cluster.push(x);
                continue;
            }
            let at = cluster[0];
            out.push((Layer::Via2, net.to_string(), Rect::centred(at, y, m.via2, m.via2)));
            out.push((Layer::Met3, net.to_string(), Rect::centred(at, y, m.track, m.track)));
            let (hw, hh) = (m.via2_cover.0 / 2, m.via2_cover.1 / 2);
            out.push((Layer::Met2, net.to_string(), Rect::new(cluster[0] - hw, y - hh, last + hw, y + hh)));
        }
        cluster = vec![x];
    }
    for t in terminals {
        if t.y != y {
            out.push((Layer::Met2, net.to_string(), Rect::new(t.x - m.stub / 2, t.y.min(y), t.x + m.stub / 2, t.y.max(y))));
        }
    }
    out
}

/// A via2 with its met2 cover and met3 pad.
fn via2(m: &Metrics, net: &str, x: Nm, y: Nm) -> Vec<Named> {
    vec![
        (Layer::Via2, net.to_string(), Rect::centred(x, y, m.via2, m.via2)),
        (Layer::Met2, net.to_string(), Rect::centred(x, y, m.via2_cover.0, m.via2_cover.1)),
        (Layer::Met3, net.to_string(), Rect::centred(x, y, m.track, m.track)),
    ]
}

/// A vertical met2 line at x from ya to yb.
fn line(m: &Metrics, net: &str, x: Nm, ya: Nm, yb: Nm) -> Named {
    (Layer::Met2, net.to_string(), Rect::new(x - m.stub / 2, ya.min(yb), x + m.stub / 2, ya.max(yb)))
}

/// A net's way to the right edge: a jog at x from its track to the edge's
/// height, and the edge's met3 from the jog to the edge.
fn to_edge(m: &Metrics, net: &str, x: Nm, from: Nm, edge: &Edge, width: Nm) -> Vec<Named> {
    let y = edge.centre();
    let mut out = via2(m, net, x, y);
    out.push(line(m, net, x, from, y));
    out.push((Layer::Met3, net.to_string(), Rect::new(x - m.track / 2, edge.y0, width, edge.y1)));
    out
}

struct Router<'a> {
    kit: &'a Kit,
    m: Metrics,
    plane: Plane,
    levels: Vec<Nm>,
    width: Nm,
    /// Slots that a riser may take, by x.
    riser_xs: Vec<Nm>,
    /// Jog columns at the right edge, and how many the buses have taken.
    columns: Vec<Nm>,
    used: usize,
}

/// The drawn shapes of every route, by net.
type Routes = BTreeMap<String, Vec<Named>>;

impl Router<'_> {
    /// Levels by the met2 that stubs to them take, a jog to the edge's
    /// height counted at a quarter.
    fn cost(levels: &[Nm], terminals: &[&Terminal], target: Option<Nm>) -> Vec<Nm> {
        let mut out: Vec<(Nm, Nm)> = levels
            .iter()
            .map(|&y| (terminals.iter().map(|t| (t.y - y).abs()).sum::<Nm>() + target.map_or(0, |e| (e - y).abs() / 4), y))
            .collect();
        out.sort();
        out.into_iter().map(|(_, y)| y).collect()
    }

    fn commit(&mut self, shapes: &[Named]) {
        for (layer, net, rect) in shapes {
            self.plane.add(*layer, net, *rect);
        }
    }

    /// One trunk for every terminal: at the edge's height running on to the
    /// edge, or at a level with a jog to the edge's height in the next free
    /// column. Whether it takes the column is returned with the shapes.
    fn single(&self, net: &str, terminals: &[&Terminal], edge: Option<&Edge>) -> Result<(Vec<Named>, bool), String> {
        let mut refusal = String::from("no level to try");
        if let Some(e) = edge {
            let direct = trunk(&self.m, net, e.centre(), terminals, &[], Some(self.width));
            let mut shapes = direct;
            shapes[0].2 = Rect::new(shapes[0].2.x0, e.y0, self.width, e.y1);
            match self.plane.clean(self.kit, &shapes) {
                None => return Ok((shapes, false)),
                Some(r) => refusal = r,
            }
        }
        let column = match edge {
            Some(_) => Some(*self.columns.get(self.used).ok_or("no jog column is left")?),
            None => None,
        };
        for y in Self::cost(&self.levels, terminals, edge.map(|e| e.centre())) {
            let mut shapes = match edge.zip(column) {
                Some((e, x)) => {
                    let mut s = trunk(&self.m, net, y, terminals, &[x], None);
                    s.extend(to_edge(&self.m, net, x, y, e, self.width));
                    s
                }
                None => trunk(&self.m, net, y, terminals, &[], None),
            };
            shapes.dedup();
            match self.plane.clean(self.kit, &shapes) {
                None => return Ok((shapes, column.is_some())),
                Some(r) => refusal = r,
            }
        }
        Err(refusal)
    }

    /// A trunk for the terminals of each band, joined by a met2 riser.
    fn banded(&self, net: &str, terminals: &[&Terminal]) -> Result<Vec<Named>, String> {
        let bands: BTreeSet<usize> = terminals.iter().map(|t| t.band).collect();
        if bands.len() < 2 {
            return Err("its terminals lie in one band".into());
        }
        let centre = terminals.iter().map(|t| t.x).sum::<Nm>() / terminals.len() as Nm;
        let mut xs = self.riser_xs.clone();
        xs.sort_by_key(|x| ((x - centre).abs(), *x));
        let mut refusal = String::from("no riser place");
        for &x in xs.iter().take(RISER_PLACES) {
            let mut shapes: Vec<Named> = Vec::new();
            let mut ys = Vec::new();
            let mut failed = None;
            for band in &bands {
                let own: Vec<&Terminal> = terminals.iter().copied().filter(|t| t.band == *band).collect();
                let mut found = None;
                for y in Self::cost(&self.levels, &own, None) {
                    if ys.contains(&y) {
                        continue;
                    }
                    let mut s = shapes.clone();
                    s.extend(trunk(&self.m, net, y, &own, &[x], None));
                    if self.plane.clean(self.kit, &s).is_none() {
                        found = Some((y, s));
                        break;
                    }
                }
                match found {
                    Some((y, s)) => {
                        ys.push(y);
                        shapes = s;
                    }
                    None => {
                        failed = Some(format!("no track in band {} with a riser at {:.3} um", band, to_um(x)));
                        break;
                    }
                }
            }
            if let Some(f) = failed {
                refusal = f;
                continue;
            }
            let (lo, hi) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
            shapes.push(line(&self.m, net, x, lo, hi));
            match self.plane.clean(self.kit, &shapes) {
                None => return Ok(shapes),
                Some(r) => refusal = r,
            }
        }
        Err(refusal)
    }

    fn route(&mut self, net: &str, terminals: &[&Terminal], edge: Option<&Edge>) -> Result<Vec<Named>, String> {
        let shapes = match self.single(net, terminals, edge) {
            Ok((s, jogged)) => {
                self.used += jogged as usize;
                s
            }
            Err(single) => match edge {
                Some(_) => return Err(single),
                None => self.banded(net, terminals).map_err(|banded| format!("{}; in bands: {}", single, banded))?,
            },
        };
        self.commit(&shapes);
        Ok(shapes)
    }
}

/// Free heights for tracks: every level a via1 cover's clearance away from
/// the rows' via zones and inside the met3 keep of the top and bottom edges.
fn levels(m: &Metrics, zones: &[(Nm, Nm)], height: Nm, keep: Nm) -> Vec<Nm> {
    let mut zones = zones.to_vec();
    zones.sort();
    let mut out = Vec::new();
    let mut from = keep + m.track / 2;
    let mut bounds: Vec<(Nm, Nm)> = Vec::new();
    for &(a, b) in &zones {
        bounds.push((from, a - m.clear));
        from = from.max(b + m.clear);
    }
    bounds.push((from, height - keep - m.track / 2));
    for (lo, hi) in bounds {
        let mut y = snap_up(lo);
        while y <= hi {
            out.push(y);
            y += m.level_pitch;
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Block
// ------------------------------------------------------------------------------

/// A row in the block: its band, whether its face is down, its frame's y.
struct Placed {
    row: Row,
    band: usize,
    flip: bool,
    y0: Nm,
}

impl Placed {
    fn y(&self, y: Nm) -> Nm {
        if self.flip {
            self.y0 - y
        } else {
            self.y0 + y
        }
    }

    fn rect(&self, r: &Rect) -> Rect {
        if self.flip {
            Rect::new(r.x0, self.y0 - r.y1, r.x1, self.y0 - r.y0)
        } else {
            r.shift(0, self.y0)
        }
    }
}

/// Draws a block: the bands of rows from the bottom, nfets and pfets facing
/// across each band's channel and rows of one kind back to back across a
/// shared tap; the taps' rails joined by met2 straps at the right edge, where
/// the supply edges leave on met1; every net on one met3 track per band with
/// met2 stubs from its terminals, tracks of different bands joined by met2
/// risers, and each bus jogged on met2 to its edge height and run to the edge
/// on met3. Tracks lie in the channels and over the rows, clear of the rows'
/// vias. The nets are routed in turn, and a net that finds no clean way is
/// routed first in the next try.
pub fn draw(kit: &Kit, spec: &Spec) -> Result<Block, String> {
    let m = Metrics::of(kit);
    let name = &spec.name;
    let devices: BTreeMap<String, Mos> = spec.schematic.devices.iter().map(|Device::Mos(d)| (d.name.clone(), d.clone())).collect();

    // Every device drawn once, in a row of its kind
    let mut seen: BTreeSet<&str> = BTreeSet::new();
    let mut bands = Vec::new();
    for band in &spec.bands {
        let mut groups = Vec::new();
        for g in band {
            let mut kinds = Vec::new();
            for (names, model) in [(&g.n, N), (&g.p, P)] {
                let mut list = Vec::new();
                for d in names {
                    let dev = devices.get(d).ok_or_else(|| format!("{}: no device {} in the schematic", name, d))?;
                    if dev.model != model {
                        return Err(format!("{}: {} is a {} and can't be drawn in that row", name, d, dev.model.spice_name()));
                    }
                    if !seen.insert(d) {
                        return Err(format!("{}: {} is placed twice", name, d));
                    }
                    list.push(dev);
                }
                kinds.push(list);
            }
            let p = kinds.pop().unwrap();
            let n = kinds.pop().unwrap();
            groups.push((n, p));
        }
        bands.push(place_band(&m, &groups, (spec.finger_n, spec.finger_p))?);
    }

    // Every band ends at the right, next to the edge that its buses leave by
    let end = |rows: &[Vec<Strip>; 2]| rows.iter().flatten().map(|s| s.last()).max().unwrap_or(0);
    let longest = bands.iter().map(end).max().unwrap_or(0);
    for rows in bands.iter_mut() {
        let by = longest - end(rows);
        for s in rows.iter_mut().flatten() {
            s.first += by;
        }
    }
    if let Some(d) = devices.keys().find(|d| !seen.contains(d.as_str())) {
        return Err(format!("{}: {} is in no band", name, d));
    }

    // Hooks: a column net with no gate and no other column is a stack's inner node
    let mut columns: BTreeMap<&str, usize> = BTreeMap::new();
    let mut gated: BTreeSet<&str> = BTreeSet::new();
    for rows in &bands {
        for s in rows.iter().flatten() {
            for c in &s.cols {
                *columns.entry(c.as_str()).or_default() += 1;
            }
            gated.extend(s.gates.iter().map(|g| g.0.as_str()));
        }
    }
    let outside: BTreeSet<&str> = spec.edges.iter().map(|e| e.net.as_str()).chain(spec.pins.iter().map(|p| p.as_str())).collect();
    let hooks = |net: &str| {
        if columns.get(net) == Some(&1) && !gated.contains(net) && !outside.contains(net) {
            Hook::Bare
        } else {
            Hook::Via
        }
    };

    // Rows, bottom to top: band b holds its nfets below in even bands
    let mut placed: Vec<Placed> = Vec::new();
    let mut drawn: Vec<(Row, Row)> = Vec::new();
    for rows in &bands {
        if rows[0].is_empty() || rows[1].is_empty() {
            return Err(format!("{}: every band needs nfets and pfets", name));
        }
        drawn.push((draw_row(kit, &m, N, &rows[0], &hooks)?, draw_row(kit, &m, P, &rows[1], &hooks)?));
    }
    let order = |b: usize| if b.is_multiple_of(2) { (N, P) } else { (P, N) };
    let pick = |b: usize, model: MosModel| -> &Row {
        if model == N {
            &drawn[b].0
        } else {
            &drawn[b].1
        }
    };

    // Heights: the stack with one level a channel, then the room left shared out
    let edge_tap = |ntap: bool| {
        if ntap {
            edge_space(kit, Layer::Nwell) + NWELL_NTAP_ENCLOSURE.value
        } else {
            edge_space(kit, Layer::Psdm) + m.implant
        }
    };
    let stack = |channels: &[Nm]| -> (Vec<(usize, bool, Nm)>, Vec<(bool, Nm)>, Nm) {
        let mut rows = Vec::new();
        let mut taps = Vec::new();
        let (first, _) = order(0);
        let mut tap_y = edge_tap(first == P);
        taps.push((first == P, tap_y));
        for b in 0..drawn.len() {
            let (lower, upper) = order(b);
            let (lo, up) = (pick(b, lower), pick(b, upper));
            let y_lo = tap_y + m.tap + m.tap_gap + lo.w_max;
            let low = y_lo + lo.face + m.clear;
            let y_up = low + (channels[b] - 1) * m.level_pitch + m.clear + up.face;
            rows.push((b, false, y_lo));
            rows.push((b, true, y_up));
            tap_y = y_up + up.w_max + m.tap_gap;
            taps.push((upper == P, tap_y));
        }
        let (ntap, last) = taps[taps.len() - 1];
        let top = last + m.tap + edge_tap(ntap);
        (rows, taps, top)
    };
    let mut channels = vec![1; drawn.len()];
    let (_, _, least) = stack(&channels);
    if least > spec.height {
        return Err(format!(
            "{}: the rows need {:.3} um with one track a channel, over the height of {:.3} um",
            name,
            to_um(least),
            to_um(spec.height)
        ));
    }
    let mut spare = (spec.height - least) / m.level_pitch;
    let mut b = 0;
    while spare > 0 {
        channels[b % drawn.len()] += 1;
        spare -= 1;
        b += 1;
    }
    let (rows, taps, _) = stack(&channels);
    for (b, flip, y0) in rows {
        let model = if flip { order(b).1 } else { order(b).0 };
        placed.push(Placed { row: pick(b, model).clone(), band: b, flip, y0 });
    }

    // Left edge: rows start where every shape keeps its half space
    let left = placed
        .iter()
        .flat_map(|p| p.row.cell.shapes.iter().map(|s| s.rect.x0 - edge_space(kit, s.layer)))
        .min()
        .unwrap();
    let shift = snap_up(-left).max(0) + (m.step - snap_up(-left).max(0) % m.step) % m.step;
    let mut cell = Cell::new(name);
    let mut plane = Plane::default();
    let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    let mut gates: Vec<(String, String, Rect)> = Vec::new();
    let mut cols: Vec<(String, Hook, Rect)> = Vec::new();
    let mut zones: Vec<(Nm, Nm)> = Vec::new();
    for p in &placed {
        let map = |r: &Rect| p.rect(r).shift(shift, 0);
        for s in &p.row.cell.shapes {
            cell.add(s.layer, map(&s.rect));
        }
        for (layer, net, rect) in &p.row.named {
            plane.add(*layer, net, map(rect));
        }
        for (net, x, y) in &p.row.vias {
            terminals.entry(net.clone()).or_default().push(Terminal { x: x + shift, y: p.y(*y), band: p.band });
        }
        gates.extend(p.row.gates.iter().map(|(d, n, r)| (d.clone(), n.clone(), map(r))));
        cols.extend(p.row.columns.iter().map(|(n, h, r)| (n.clone(), *h, map(r))));
        let (a, b) = (p.y(p.row.back), p.y(p.row.face));
        zones.push((a.min(b), a.max(b)));
    }
    let rows_x0 = placed.iter().map(|p| p.row.diff.x0).min().unwrap() + shift;
    let rows_x1 = placed.iter().map(|p| p.row.diff.x1).max().unwrap() + shift;

    // Taps with their implants, and the n-wells of the pfet rows
    let mut rails: Vec<(String, Rect)> = Vec::new();
    let straps: Vec<&Rect> = cols.iter().filter(|c| c.1 == Hook::Supply).map(|c| &c.2).collect();
    let strap_span = bbox(straps.iter().copied()).map_or((rows_x0, rows_x1), |b| (b.x0, b.x1));
    for &(ntap, y0) in &taps {
        let tap = Rect::new(rows_x0, y0, rows_x1, y0 + m.tap);
        let (tap_cell, li) = body_tap(kit, tap)?;
        cell.merge(&tap_cell, 0, 0);
        // The tap's li1 reaches every supply strap of the rows, the end columns past its contacts too
        cell.add(Layer::Li1, Rect::new(li.x0.min(strap_span.0), li.y0, li.x1.max(strap_span.1), li.y1));
        let net = if ntap { "VDD" } else { "VSS" };
        let y = li.centre().y;
        for x in contact_row(li.x0, li.x1, m.mcon, kit.rules.mcon_space.value) {
            let cut = Rect::new(x, y - m.mcon / 2, x + m.mcon, y - m.mcon / 2 + m.mcon);
            cell.add(Layer::Mcon, cut);
            plane.add(Layer::Mcon, net, cut);
        }
        rails.push((net.to_string(), Rect::new(li.x0, y - m.rail / 2, li.x1, y - m.rail / 2 + m.rail)));
        let below = placed.iter().filter(|p| p.y0 < y0).max_by_key(|p| p.y0);
        let above = placed.iter().filter(|p| p.y0 > y0).min_by_key(|p| p.y0);
        let implant_edge = |p: &Placed| p.y(-p.row.w_max - m.implant);
        let lo = below.map_or(tap.y0 - m.implant, implant_edge);
        let hi = above.map_or(tap.y1 + m.implant, implant_edge);
        cell.add(if ntap { Layer::Nsdm } else { Layer::Psdm }, Rect::new(tap.x0 - m.implant, lo, tap.x1 + m.implant, hi));
        if ntap {
            let enclose = NWELL_NTAP_ENCLOSURE.value;
            let face = |p: &Placed| p.row.well_face().map(|f| p.y(f));
            let lo = below.and_then(face).unwrap_or(tap.y0 - enclose);
            let hi = above.and_then(face).unwrap_or(tap.y1 + enclose);
            let wells: Vec<Rect> = [below, above].iter().flatten().flat_map(|p| p.row.cell.on(Layer::Nwell).map(|r| p.rect(r).shift(shift, 0))).collect();
            let span = bbox(&wells).map(|w| (w.x0, w.x1)).unwrap_or((tap.x0, tap.x1));
            let x0 = span.0.min(tap.x0 - enclose);
            let x1 = span.1.max(tap.x1 + enclose);
            cell.add(Layer::Nwell, Rect::new(x0, lo, x1, hi));
        }
    }

    // Right edge: jog columns for the buses that need one, then the VDD and VSS straps
    let metal_x1 = plane.shapes.iter().filter(|s| s.0 == Layer::Met2).map(|s| s.2.x1).max().ok_or("no met2 in the rows")?;
    let buses: Vec<&Edge> = spec.edges.iter().filter(|e| e.layer == Layer::Met3).collect();
    let supplies: Vec<&Edge> = spec.edges.iter().filter(|e| e.layer == Layer::Met1).collect();
    if let Some(bad) = spec.edges.iter().find(|e| ![Layer::Met1, Layer::Met3].contains(&e.layer) || (e.layer == Layer::Met1 && !["VDD", "VSS"].contains(&e.net.as_str()))) {
        return Err(format!("{}: the edge of {} on {} is neither a met3 bus nor a met1 supply", name, bad.net, bad.layer));
    }
    let first_column = snap_up(metal_x1 + kit.rules.met2_space.value + m.column / 2);
    let columns: Vec<Nm> = (0..buses.len()).map(|k| first_column + k as Nm * m.column).collect();
    let outer = |used: usize| {
        let vss = first_column + (used + 1) as Nm * m.column;
        snap_up(vss + m.via1_cover.0 / 2 + right_keep(kit, Layer::Met1).max(right_keep(kit, Layer::Met2)))
    };
    let widest = outer(buses.len());

    // Routing
    let keep3 = edge_space(kit, Layer::Met3);
    let level_list = levels(&m, &zones, spec.height, keep3);
    let lo_slot = (rows_x0 - shift) / m.step - 4;
    let hi_slot = (rows_x1 - shift) / m.step + 4;
    let riser_xs: Vec<Nm> = (lo_slot..=hi_slot).map(|s| m.x(s) + shift).filter(|&x| x - m.via2_cover.0 / 2 >= edge_space(kit, Layer::Met2)).collect();
    let nets: Vec<String> = terminals.keys().cloned().collect();
    for e in &buses {
        if !terminals.contains_key(&e.net) {
            return Err(format!("{}: the bus {} has no terminal in the block", name, e.net));
        }
    }
    for p in &spec.pins {
        if !terminals.contains_key(p) {
            return Err(format!("{}: the pin {} has no terminal in the block", name, p));
        }
    }
    let span = |net: &str| {
        let t = &terminals[net];
        let bands: BTreeSet<usize> = t.iter().map(|t| t.band).collect();
        let xs = t.iter().map(|t| t.x);
        (bands.len(), xs.clone().max().unwrap() - xs.min().unwrap())
    };
    let mut order: Vec<String> = nets.clone();
    order.sort_by_key(|n| {
        let (bands, length) = span(n);
        (-(bands as Nm), -(buses.iter().any(|e| e.net == *n) as Nm), -length)
    });
    let mut refusal = String::new();
    let mut routed: Option<(Plane, Routes, usize)> = None;
    for _ in 0..ROUTE_TRIES {
        let mut router = Router { kit, m, plane: plane.clone(), levels: level_list.clone(), width: widest, riser_xs: riser_xs.clone(), columns: columns.clone(), used: 0 };
        let mut routes = Routes::new();
        let mut failed = None;
        for net in &order {
            let list: Vec<&Terminal> = terminals[net].iter().collect();
            let edge = buses.iter().find(|e| e.net == *net).copied();
            match router.route(net, &list, edge) {
                Ok(shapes) => {
                    routes.insert(net.clone(), shapes);
                }
                Err(e) => {
                    failed = Some((net.clone(), e));
                    break;
                }
            }
        }
        match failed {
            None => {
                routed = Some((router.plane, routes, router.used));
                break;
            }
            Some((net, e)) => {
                refusal = format!("{} finds no clean route: {}", net, e);
                let k = order.iter().position(|n| *n == net).unwrap();
                let moved = order.remove(k);
                order.insert(0, moved);
            }
        }
    }
    let (mut plane, mut routes, used) = routed.ok_or_else(|| format!("{}: routing failed after {} orders, {}", name, ROUTE_TRIES, refusal))?;

    // The edge where the jogs end, the buses' runs cut back to it
    let width = outer(used);
    for shapes in routes.values_mut() {
        for (_, _, rect) in shapes.iter_mut().filter(|s| s.2.x1 == widest) {
            rect.x1 = width;
        }
    }
    plane = {
        let mut cut = Plane::default();
        for (layer, net, rect) in &plane.shapes {
            cut.add(*layer, net, if rect.x1 == widest { Rect::new(rect.x0, rect.y0, width, rect.y1) } else { *rect });
        }
        cut
    };

    // Supply straps past the last jog
    let strap_x: BTreeMap<&str, Nm> = ["VDD", "VSS"].iter().enumerate().map(|(k, n)| (*n, first_column + (used + k) as Nm * m.column)).collect();
    let mut supply_shapes: Vec<Named> = Vec::new();
    for net in ["VDD", "VSS"] {
        let x = strap_x[net];
        let mut ys = Vec::new();
        for (n, rail) in rails.iter().filter(|r| r.0 == net) {
            supply_shapes.push((Layer::Met1, n.clone(), Rect::new(0, rail.y0, x + m.via1_cover.0 / 2, rail.y1)));
            ys.push(rail.centre().y);
        }
        for e in supplies.iter().filter(|e| e.net == net) {
            supply_shapes.push((Layer::Met1, net.to_string(), Rect::new(x - m.via1_cover.0 / 2, e.y0, width, e.y1)));
            ys.push(e.centre());
        }
        // Rails of one net that overlap take one via
        ys.sort();
        let mut vias: Vec<Nm> = Vec::new();
        for &y in &ys {
            if vias.last().is_none_or(|&v| y - v >= m.via1 + kit.rules.via1_space.value) {
                vias.push(y);
            }
        }
        for &y in &vias {
            let cover = Rect::centred(x, y, m.via1_cover.0, m.via1_cover.1);
            supply_shapes.push((Layer::Via1, net.to_string(), Rect::centred(x, y, m.via1, m.via1)));
            supply_shapes.push((Layer::Met1, net.to_string(), cover));
            supply_shapes.push((Layer::Met2, net.to_string(), cover));
        }
        let (lo, hi) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        supply_shapes.push((Layer::Met2, net.to_string(), Rect::new(x - m.via1_cover.0 / 2, lo, x + m.via1_cover.0 / 2, hi)));
    }
    // A rail and an edge run of one net closer than the met1 space are joined,
    // so that no notch is left between them.
    let met1: Vec<(String, Rect)> = supply_shapes.iter().filter(|s| s.0 == Layer::Met1).map(|s| (s.1.clone(), s.2)).collect();
    for (i, (na, a)) in met1.iter().enumerate() {
        for (nb, b) in &met1[i + 1..] {
            let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
            let gap = (b.y0 - a.y1).max(a.y0 - b.y1);
            if na == nb && x1 > x0 && gap > 0 && gap < kit.rules.met1_space.value {
                let (y0, y1) = if b.y0 >= a.y1 { (a.y1, b.y0) } else { (b.y1, a.y0) };
                supply_shapes.push((Layer::Met1, na.clone(), Rect::new(x0, y0, x1, y1)));
            }
        }
    }
    if let Some(reason) = plane.clean(kit, &supply_shapes) {
        return Err(format!("{}: the supply straps do not draw clean: {}", name, reason));
    }
    for (layer, net, rect) in &supply_shapes {
        plane.add(*layer, net, *rect);
        cell.add(*layer, *rect);
    }


    // Shapes, pins and labels
    let mut track_length = BTreeMap::new();
    for (net, shapes) in &routes {
        for (layer, _, rect) in shapes {
            cell.add(*layer, *rect);
        }
        let tracks: Vec<&Rect> = shapes.iter().filter(|s| s.0 == Layer::Met3 && s.2.width() > m.track).map(|s| &s.2).collect();
        track_length.insert(net.clone(), tracks.iter().map(|r| r.width()).sum());
        let widest = tracks.iter().max_by_key(|r| (r.width(), r.x0)).copied().copied();
        let edge = buses.iter().find(|e| e.net == *net);
        if let Some(e) = edge {
            cell.pin(net, Layer::Met3, Rect::new(width - m.track, e.y0, width, e.y1));
        } else if let Some(track) = widest {
            if spec.pins.contains(net) {
                cell.pin(net, Layer::Met3, track);
            } else {
                cell.label(net, Layer::Met3, track.centre());
            }
        }
    }
    for e in &supplies {
        cell.pin(&e.net, Layer::Met1, Rect::new(width - m.track, e.y0, width, e.y1));
    }

    // Own checks
    check(kit, &cell, spec, &terminals, &gates, &cols, width, &devices)?;
    Ok(Block { cell, width, height: spec.height, track_length })
}

/// Every shape inside the outline; at the right edge only the edges' runs,
/// and else each layer's whole space from it; the half space from the other
/// edges, where only the tap rails reach the left edge.
fn edges_kept(kit: &Kit, cell: &Cell, width: Nm, height: Nm, edges: &[Edge]) -> Result<(), String> {
    let m = Metrics::of(kit);
    let outline = Rect::new(0, 0, width, height);
    let edge_shape = |layer: Layer, r: &Rect| edges.iter().any(|e| e.layer == layer && r.y0 == e.y0 && r.y1 == e.y1 && r.x1 == width);
    for s in &cell.shapes {
        if !outline.contains(&s.rect) {
            return Err(format!("{} at {} lies outside the outline {}", s.layer, s.rect, outline));
        }
        if s.rect.x1 > width - right_keep(kit, s.layer) && !edge_shape(s.layer, &s.rect) {
            return Err(format!("{} at {} is within {} nm of the right edge", s.layer, s.rect, right_keep(kit, s.layer)));
        }
        let keep = edge_space(kit, s.layer);
        let rail = s.layer == Layer::Met1 && s.rect.x0 == 0 && s.rect.height() == m.rail;
        if s.rect.y0 < keep || s.rect.y1 > height - keep || (s.rect.x0 < keep && !rail) {
            return Err(format!("{} at {} is within {} nm of the left, top or bottom edge", s.layer, s.rect, keep));
        }
    }
    Ok(())
}

/// The traced net of the shape of `layer` under a point.
fn net_at(traced: &Traced, layer: Layer, at: Point) -> Option<usize> {
    traced.shapes.iter().position(|(l, r)| *l == layer && r.contains_point(at)).map(|k| traced.net[k])
}

/// Own checks: the outline and the right edge, no short and no name on two
/// nets, every terminal, gate and column on the net of its name, and every
/// device drawn at its width.
#[allow(clippy::too_many_arguments)]
fn check(
    kit: &Kit,
    cell: &Cell,
    spec: &Spec,
    terminals: &BTreeMap<String, Vec<Terminal>>,
    gates: &[(String, String, Rect)],
    cols: &[(String, Hook, Rect)],
    width: Nm,
    devices: &BTreeMap<String, Mos>,
) -> Result<(), String> {
    let name = &spec.name;
    if let Some(s) = cell.off_grid() {
        return Err(format!("{}: {} at {} is off the grid", name, s.layer, s.rect));
    }
    edges_kept(kit, cell, width, spec.height, &spec.edges).map_err(|e| format!("{}: {}", name, e))?;
    let traced = trace(cell)?;
    let names: BTreeSet<&str> = cell.pins.iter().map(|p| p.net.as_str()).chain(cell.labels.iter().map(|l| l.net.as_str())).collect();
    for n in &names {
        if !whole(cell, &traced, n) {
            return Err(format!("{}: the pins and labels of {} lie on more than one net", name, n));
        }
    }
    for port in spec.edges.iter().map(|e| &e.net).chain(&spec.pins) {
        if !cell.pins.iter().any(|p| p.net == *port) {
            return Err(format!("{}: no pin for {}", name, port));
        }
    }
    let expect = |net: &str, layer: Layer, at: Point, what: &str| -> Result<(), String> {
        let want = traced.find(net);
        let got = net_at(&traced, layer, at);
        if want.is_none() || got != want {
            return Err(format!("{}: {} at ({:.3}, {:.3}) um is not on {}", name, what, to_um(at.x), to_um(at.y), net));
        }
        Ok(())
    };
    for (net, list) in terminals {
        for t in list {
            expect(net, Layer::Via1, Point::new(t.x, t.y), "a via")?;
        }
    }
    for (device, net, rect) in gates {
        expect(net, Layer::Poly, rect.centre(), &format!("the gate of {}", device))?;
    }
    for (net, hook, li) in cols {
        if *hook != Hook::Bare {
            expect(net, Layer::Li1, li.centre(), "a column")?;
        }
    }
    let mut width_of: BTreeMap<&str, Nm> = BTreeMap::new();
    for (device, _, rect) in gates {
        *width_of.entry(device.as_str()).or_default() += rect.height();
    }
    for (d, mos) in devices {
        let drawn = width_of.get(d.as_str()).copied().unwrap_or(0);
        if drawn != mos.w * mos.fingers as Nm {
            return Err(format!("{}: {} is drawn {} nm wide for {} nm", name, d, drawn, mos.w * mos.fingers as Nm));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::mos_device;
    use crate::kit;

    fn mos(name: &str, model: MosModel, w: Nm, l: Nm, d: &str, g: &str, s: &str) -> Mos {
        let body = if model == P { "VDD" } else { "VSS" };
        mos_device(name, model, MosSize { w, l, fingers: 1 }, [d, g, s, body])
    }

    #[test]
    fn fingers_on_the_grid() {
        assert_eq!(fingers(12_000, 2_000).unwrap(), (2_000, 6));
        assert_eq!(fingers(3_000, 2_000).unwrap(), (1_500, 2));
        assert_eq!(fingers(420, 1_000).unwrap(), (420, 1));
        assert_eq!(fingers(2_010, 2_000).unwrap(), (670, 3));
        assert_eq!(fingers(2_000, 2_000).unwrap(), (2_000, 1));
        assert!(fingers(2_001, 2_000).unwrap_err().contains("no fingers"));
    }

    #[test]
    fn a_stack_shares_its_inner_column() {
        let m = Metrics::of(&kit::by_name("sky130A").unwrap());
        let a = mos("NA", N, 840, 150, "Y", "A", "M");
        let b = mos("NB", N, 840, 150, "M", "B", "VSS");
        let strips = group_strips(&m, &[&a, &b], 1_000, None, None).unwrap();
        assert_eq!(strips.len(), 1);
        assert_eq!(strips[0].cols, ["Y", "M", "VSS"]);
        let turned = group_strips(&m, &[&b, &a], 1_000, None, None).unwrap();
        assert_eq!(turned[0].cols, ["VSS", "M", "Y"]);
        let wide = mos("NW", N, 2_000, 150, "Z", "C", "VSS");
        let two = group_strips(&m, &[&wide], 1_000, None, None).unwrap();
        assert_eq!(two[0].cols, ["VSS", "Z", "VSS"]);
        assert_eq!(two[0].gates.len(), 2);
    }

    #[test]
    fn long_gates_take_two_slots() {
        let m = Metrics::of(&kit::by_name("sky130A").unwrap());
        assert_eq!(m.step, 395);
        assert_eq!(m.span(150), 1);
        assert_eq!(m.span(500), 1);
        assert_eq!(m.span(1_000), 2);
        assert_eq!(2 * m.span(1_000) * m.step - 1_000, 580);
    }

    #[test]
    fn gates_line_up_across_the_rows() {
        let m = Metrics::of(&kit::by_name("sky130A").unwrap());
        let n1 = mos("IN", N, 420, 150, "Y", "A", "VSS");
        let p1 = mos("IP", P, 840, 500, "Y", "A", "VDD");
        let n2 = mos("JN", N, 420, 150, "Z", "Y", "VSS");
        let p2 = mos("JP", P, 840, 500, "Z", "Y", "VDD");
        let groups = vec![(vec![&n1], vec![&p1]), (vec![&n2], vec![&p2])];
        let [n, p] = place_band(&m, &groups, (1_000, 2_000)).unwrap();
        assert_eq!(n.len(), 1, "the second inverter shares VSS");
        assert_eq!(p.len(), 1, "and VDD");
        assert_eq!(n[0].gate_slot(1), p[0].gate_slot(1));
    }

    #[test]
    fn levels_keep_clear_of_the_vias() {
        let m = Metrics::of(&kit::by_name("sky130A").unwrap());
        let out = levels(&m, &[(2_000, 3_000)], 6_000, 150);
        assert!(out.iter().all(|&y| y + m.clear <= 2_000 || y - m.clear >= 3_000), "{:?}", out);
        assert!(out.iter().all(|&y| y - m.track / 2 >= 150 && y + m.track / 2 <= 5_850));
        assert!(out.contains(&3_325));
    }

    #[test]
    fn levels_of_zones_in_either_order() {
        let m = Metrics::of(&kit::by_name("sky130A").unwrap());
        let zones = [(2_000, 3_000), (7_000, 7_500)];
        let turned = [(7_000, 7_500), (2_000, 3_000)];
        assert_eq!(levels(&m, &zones, 12_000, 150), levels(&m, &turned, 12_000, 150));
    }

    #[test]
    fn edges_kept_just_inside_and_just_past() {
        let kit = kit::by_name("sky130A").unwrap();
        let (width, height) = (10_000, 8_000);
        let bus = Edge { net: "B".into(), layer: Layer::Met3, y0: 4_000, y1: 4_330 };
        let judge = |layer: Layer, rect: Rect| {
            let mut cell = Cell::new("t");
            cell.add(layer, rect);
            edges_kept(&kit, &cell, width, height, std::slice::from_ref(&bus))
        };
        let keep2 = right_keep(&kit, Layer::Met2);
        assert_eq!(keep2, 280);
        assert!(judge(Layer::Met2, Rect::new(5_000, 2_000, width - keep2, 2_140)).is_ok());
        assert!(judge(Layer::Met2, Rect::new(5_000, 2_000, width - keep2 + 5, 2_140)).is_err());
        assert!(judge(Layer::Met3, Rect::new(5_000, 4_000, width, 4_330)).is_ok());
        assert!(judge(Layer::Met3, Rect::new(5_000, 4_005, width, 4_335)).is_err());
        assert!(judge(Layer::Met2, Rect::new(5_000, 4_000, width, 4_330)).is_err());
        assert!(judge(Layer::Met3, Rect::new(5_000, 4_000, width + 5, 4_330)).is_err());
        let keep = edge_space(&kit, Layer::Nwell);
        assert!(judge(Layer::Nwell, Rect::new(keep, keep, 5_000, 5_000)).is_ok());
        assert!(judge(Layer::Nwell, Rect::new(keep - 5, keep, 5_000, 5_000)).is_err());
        assert!(judge(Layer::Nwell, Rect::new(keep, keep - 5, 5_000, 5_000)).is_err());
        assert!(judge(Layer::Nwell, Rect::new(keep, keep, 5_000, height - keep + 5)).is_err());
        let m = Metrics::of(&kit);
        assert!(judge(Layer::Met1, Rect::new(0, 1_000, 5_000, 1_000 + m.rail)).is_ok(), "a tap rail");
        assert!(judge(Layer::Met1, Rect::new(0, 1_000, 5_000, 1_000 + m.rail + 5)).is_err());
    }

    #[test]
    fn plane_finds_shorts_and_spaces() {
        let kit = kit::by_name("sky130A").unwrap();
        let mut plane = Plane::default();
        plane.add(Layer::Met3, "A", Rect::new(0, 0, 1_000, 330));
        let at = |y: Nm| (Layer::Met3, "B".to_string(), Rect::new(0, y, 1_000, y + 330));
        assert!(plane.clean(&kit, &[at(630)]).is_none());
        assert!(plane.clean(&kit, &[at(625)]).is_some());
        let same = (Layer::Met3, "A".to_string(), Rect::new(0, 500, 1_000, 830));
        assert!(plane.clean(&kit, std::slice::from_ref(&same)).is_some(), "an unfilled notch of one net");
        let bridge = (Layer::Met3, "A".to_string(), Rect::new(0, 0, 1_000, 830));
        assert!(plane.clean(&kit, &[same, bridge]).is_none());
        plane.add(Layer::Via1, "C", Rect::new(2_000, 0, 2_150, 150));
        assert!(plane.clean(&kit, &[(Layer::Met2, "B".into(), Rect::new(1_900, -100, 2_250, 250))]).is_some());
        assert!(plane.clean(&kit, &[(Layer::Met2, "C".into(), Rect::new(1_900, -100, 2_250, 250))]).is_none());
    }
}
