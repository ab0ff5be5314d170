// ------------------------------------------------------------------------------
// pair.rs : complementary FiCC cell of one bit
// ------------------------------------------------------------------------------

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{mos_device, transistor, transmission_gate, via1_stack, MosSize, NWELL_NDIFF_SPACE};
use crate::ficc::{ficc_cell, Built, Ficc, FG_SIZE};
use crate::geom::{bbox, snap_down, snap_up, Nm, Point, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

pub const PORTS: [&str; 17] = [
    "D", "D_B", "WE", "WE_B", "SG", "SG_B", "RE", "SL", "CG", "RBL", "RBL_B", "DA", "DB", "SA", "SB", "VDD", "VSS",
];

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

/// Channel tracks from the top as (side A net, side B net); a track whose nets
/// differ is split. The element nets come first, as the element pads lie above
/// the channel, and the nets of the drain buses last: those buses are the
/// lowest terminals, so their tracks may run over the rows.
const TRACKS: [(&str, &str); 10] = [
    ("SA", "SB"),
    ("DA", "DB"),
    ("WE", "WE"),
    ("WE_B", "WE_B"),
    ("SG", "SG"),
    ("SG_B", "SG_B"),
    ("RE", "RE"),
    ("D", "D_B"),
    ("RBL", "RBL_B"),
    ("SL", "SL"),
];

/// Width of the VSS strap, riser and rail, and of the VDD rail.
const RAIL: Nm = 290;

// ------------------------------------------------------------------------------
// Stubs and tracks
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

/// A vertical met2 run from a terminal to its net's track. A stub that starts
/// on met1 gets a via1 there; one that starts on met2 needs none.
#[derive(Clone, Copy, Debug)]
struct Stub {
    net: &'static str,
    at: Point,
    on_met1: bool,
}

impl Stub {
    fn shift(&self, dx: Nm, dy: Nm) -> Stub {
        Stub {
            at: Point::new(self.at.x + dx, self.at.y + dy),
            ..*self
        }
    }

    /// The stub's met2 up to a track at `track_y`: the run and the cut covers.
    fn met2(&self, routing: &Routing, track_y: Nm) -> Vec<Rect> {
        let Point { x, y } = self.at;
        let half = routing.stub / 2;
        let mut out = vec![
            Rect::new(x - half, y.min(track_y), x + half, y.max(track_y)),
            Rect::centred(x, track_y, routing.via2_cover.0, routing.via2_cover.1),
        ];
        if self.on_met1 {
            out.push(Rect::centred(x, y, routing.via1_cover.0, routing.via1_cover.1));
        }
        out
    }
}

fn track_of(net: &str) -> usize {
    TRACKS
        .iter()
        .position(|(a, b)| *a == net || *b == net)
        .expect("every stub's net has a track")
}

/// Edge distance of two rectangles along the axis that parts them most;
/// zero or less where they touch.
fn apart(a: &Rect, b: &Rect) -> Nm {
    (a.x0 - b.x1).max(b.x0 - a.x1).max(a.y0 - b.y1).max(b.y0 - a.y1)
}

/// Whether two stubs come closer than the met2 space. Stubs of one net may
/// only meet in one column, where their via2 is one cut.
fn clash(routing: &Routing, track_ys: &[Nm], a: &Stub, b: &Stub) -> bool {
    if a.net == b.net && a.at.x == b.at.x {
        return false;
    }
    let ma = a.met2(routing, track_ys[track_of(a.net)]);
    let mb = b.met2(routing, track_ys[track_of(b.net)]);
    ma.iter().any(|ra| mb.iter().any(|rb| apart(ra, rb) < routing.space))
}

fn draw_stub(kit: &Kit, cell: &mut Cell, routing: &Routing, stub: &Stub, track_y: Nm) {
    let Point { x, y } = stub.at;
    if stub.on_met1 {
        via1_stack(kit, cell, x, y);
    }
    let cut = kit.rules.via2_size.value;
    cell.add(Layer::Via2, Rect::centred(x, track_y, cut, cut));
    cell.add_all(Layer::Met2, stub.met2(routing, track_y));
}

// ------------------------------------------------------------------------------
// Rows of thin devices
// ------------------------------------------------------------------------------

/// One side's thin devices in their own coordinates: the source gate, the
/// write gate and the read transistor from left to right.
struct Row {
    cell: Cell,
    stubs: Vec<Stub>,
    /// nfet body rails, tied down to the VSS rail on met1.
    vss: Vec<Rect>,
    /// pfet body rails, tied down to the VDD rail on met2.
    vdd: Vec<Rect>,
    rail_bottom: Nm,
    /// Leftmost and rightmost met1.
    met1: (Nm, Nm),
}

/// A via1 place at `x` on a met1 terminal, the terminal drawn on along x to
/// cover it.
fn via_on(kit: &Kit, cell: &mut Cell, terminal: Rect, x: Nm) -> Point {
    let half = kit.rules.via1_size.value / 2 + kit.rules.met1_via1_enclosure_end.value;
    cell.add(
        Layer::Met1,
        Rect::new(terminal.x0.min(x - half), terminal.y0, terminal.x1.max(x + half), terminal.y1),
    );
    Point::new(x, terminal.centre().y)
}

fn row(kit: &Kit, thin: MosSize, side: &Side, routing: &Routing) -> Result<Row, String> {
    let mut cell = Cell::new("row");
    let mut stubs = Vec::new();
    let mut vss = Vec::new();
    let mut vdd = Vec::new();

    // Source and write gates, the next device past the n-well's diffusion space
    let tg = transmission_gate(kit, thin, thin)?;
    let well_x1 = tg.cell.on(Layer::Nwell).map(|r| r.x1).max().expect("a pfet has an n-well");
    let pitch = snap_up(well_x1 + NWELL_NDIFF_SPACE.value);

    // Sources rise from their met2 tie between the gate columns, drains right
    // of the pfet's gate column
    let (en_x, en_b_x) = (tg.en.centre().x, tg.en_b.centre().x);
    let p_source_x = tg.p.source.centre().x + tg.p_offset;
    let a_x = snap_down((en_x + en_b_x) / 2).clamp(tg.a.centre().x, p_source_x);
    let a_at = Point::new(a_x, tg.a.centre().y);
    let mut tgate = tg.cell.clone();
    let b_via = via_on(kit, &mut tgate, tg.b, (tg.b.x1 - tg.b.height() / 2).max(en_b_x + routing.column));
    let gates = [(side.source, "SG", "SG_B", "SL"), (side.drain, "WE", "WE_B", side.data)];
    for (k, (a, en, en_b, b)) in gates.into_iter().enumerate() {
        let dx = k as Nm * pitch;
        cell.merge(&tgate, dx, 0);
        for (net, at, on_met1) in [
            (a, a_at, false),
            (en, tg.en.centre(), true),
            (en_b, tg.en_b.centre(), true),
            (b, b_via, true),
        ] {
            stubs.push(Stub { net, at, on_met1 }.shift(dx, 0));
        }
        vss.push(tg.vss.shift(dx, 0));
        vdd.push(tg.vdd.shift(dx, 0));
    }

    // Read transistor, its source and drain vias off the gate column
    let dx = 2 * pitch;
    let mut t = transistor(kit, MosModel::Nfet1v8, thin)?;
    let gate_x = t.gate.centre().x;
    let source_x = t.source.centre().x.min(gate_x - routing.column);
    let drain_x = (t.drain.x1 - t.drain.height() / 2).max(gate_x + routing.column);
    let source_via = via_on(kit, &mut t.cell, t.source, source_x);
    let drain_via = via_on(kit, &mut t.cell, t.drain, drain_x);
    cell.merge(&t.cell, dx, 0);
    for (net, at) in [(side.drain, source_via), ("RE", t.gate.centre()), (side.bit_line, drain_via)] {
        stubs.push(Stub { net, at, on_met1: true }.shift(dx, 0));
    }
    vss.push(t.body.shift(dx, 0));

    let met1 = bbox(cell.on(Layer::Met1)).expect("a row has met1");
    Ok(Row {
        cell,
        stubs,
        vss,
        vdd,
        rail_bottom: t.body.y0,
        met1: (met1.x0, met1.x1),
    })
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

/// Met3 tracks across `span`, a split one parted halfway between its sides'
/// columns, each piece with a pin at its outer end.
fn draw_tracks(
    kit: &Kit,
    cell: &mut Cell,
    routing: &Routing,
    stubs: &[Stub],
    track_ys: &[Nm],
    span: (Nm, Nm),
) -> Result<(), String> {
    let half_gap = kit.rules.met3_space.value / 2;
    let half = routing.track / 2;
    let (x0, x1) = span;
    for (&(net_a, net_b), &y) in TRACKS.iter().zip(track_ys) {
        let band = |from: Nm, to: Nm| Rect::new(from, y - half, to, y + half);
        cell.pin(net_a, Layer::Met3, band(x0, x0 + routing.track));
        if net_a == net_b {
            cell.add(Layer::Met3, band(x0, x1));
            continue;
        }
        let columns = |net: &str| stubs.iter().filter(|s| s.net == net).map(|s| s.at.x).collect::<Vec<_>>();
        let last_a = *columns(net_a).iter().max().expect("side A stubs");
        let first_b = *columns(net_b).iter().min().expect("side B stubs");
        let split = snap_down((last_a + first_b) / 2);
        if split - half_gap < last_a + half || split + half_gap > first_b - half {
            return Err(format!("no room to split the {}|{} track", net_a, net_b));
        }
        cell.add(Layer::Met3, band(x0, split - half_gap));
        cell.add(Layer::Met3, band(split + half_gap, x1));
        cell.pin(net_b, Layer::Met3, band(x1 - routing.track, x1));
    }
    Ok(())
}

/// Two memory elements with their write, source and read gates: the
/// complementary pair of one bit without its sense amplifier.
///
/// Element A sits at the origin and element B to its right, the gap between
/// their cages filled on met1 and met3 so that CG is one net. Under them runs
/// a channel of horizontal met3 tracks, one per net or split into an A and a B
/// piece, then a row of thin devices under each element. Every terminal
/// reaches its track on a vertical met2 stub. VSS runs on met1 and VDD on a
/// met2 rail under the rows.
pub fn nvpair(kit: &Kit, ficc: &Ficc, thin: MosSize) -> Result<Built, String> {
    let rules = kit.rules;
    let routing = Routing::of(kit);
    let element = ficc_cell(kit, "ficc", ficc)?;
    let outline = ficc.size.outline();
    let drain_pad = pin_of(&element, "D")?;
    let source_pad = pin_of(&element, "S")?;
    let vss_pad = pin_of(&element, "VSS")?;
    let rows = SIDES
        .iter()
        .map(|side| row(kit, thin, side, &routing))
        .collect::<Result<Vec<Row>, String>>()?;
    let first = &rows[0];

    // Track heights below the pads
    let pad_y = drain_pad.centre().y.min(source_pad.centre().y);
    let roof_clear = outline.y0 - rules.met3_wide_space.value - routing.track / 2;
    let top = snap_down((pad_y - routing.rise).min(roof_clear));
    let track_ys: Vec<Nm> = (0..TRACKS.len()).map(|k| top - k as Nm * routing.pitch).collect();

    // Row height
    let row_y = first
        .stubs
        .iter()
        .map(|s| track_ys[track_of(s.net)] - routing.rise - s.at.y)
        .min()
        .map(snap_down)
        .expect("a row has stubs");

    // Row centred under its element, off the pad stubs
    let pad_stubs = |side: &Side, dx: Nm| {
        [(side.source, source_pad), (side.drain, drain_pad)]
            .map(|(net, pad)| Stub { net, at: pad.centre(), on_met1: true }.shift(dx, 0))
    };
    let extent = first.cell.extent().expect("a row has shapes");
    let centred = snap_down(outline.x1 / 2 - (extent.x0 + extent.x1) / 2);
    let row_x = (0..200)
        .flat_map(|k| [centred + 10 * k, centred - 10 * k])
        .find(|dx| {
            pad_stubs(&SIDES[0], 0).iter().all(|p| {
                first.stubs.iter().all(|r| !clash(&routing, &track_ys, p, &r.shift(*dx, row_y)))
            })
        })
        .ok_or("no row place keeps the element's pad stubs clear")?;

    // Element B's place: the cages' via2 columns at the via2 space, the rows
    // apart by the VSS riser and the implant space
    let cage_inset = rules.met3_via2_enclosure.value + rules.via2_size.value / 2;
    let cage_gap = rules.via2_space.value + rules.via2_size.value - 2 * cage_inset;
    let (met1_x0, met1_x1) = first.met1;
    let riser_room = met1_x1 - met1_x0 + 2 * rules.met1_space.value + RAIL;
    let implant_room = extent.width() + rules.implant_space.value;
    let b_x = snap_up((outline.x1 + cage_gap.max(0)).max(riser_room).max(implant_room));

    // Elements and the gap between the cages
    let mut cell = Cell::new("nvpair");
    let bare = Cell {
        pins: Vec::new(),
        ..element.cell.clone()
    };
    let fg_pin = pin_of(&element, "FG")?;
    for (k, side) in SIDES.iter().enumerate() {
        let dx = k as Nm * b_x;
        cell.merge(&bare, dx, 0);
        cell.label(side.fg, Layer::Met2, fg_pin.shift(dx, 0).centre());
    }
    let gap = Rect::new(outline.x1, outline.y0, b_x, outline.y1);
    cell.add(Layer::Met1, gap);
    cell.add(Layer::Met3, gap);
    // A wide met2 fill would make the rings wide metal, too close to the ribs.
    if gap.width() < rules.met2_space.value {
        cell.add(Layer::Met2, gap);
    }
    cell.pin("CG", Layer::Met3, pin_of(&element, "CG")?);

    // Rows and stubs
    let mut stubs = Vec::new();
    for (k, (side, r)) in SIDES.iter().zip(&rows).enumerate() {
        let dx = k as Nm * b_x;
        cell.merge(&r.cell, dx + row_x, row_y);
        stubs.extend(pad_stubs(side, dx));
        stubs.extend(r.stubs.iter().map(|s| s.shift(dx + row_x, row_y)));
    }
    for (i, a) in stubs.iter().enumerate() {
        if let Some(b) = stubs[i + 1..].iter().find(|b| clash(&routing, &track_ys, a, b)) {
            return Err(format!("stubs of {} and {} come too close", a.net, b.net));
        }
    }
    for stub in &stubs {
        draw_stub(kit, &mut cell, &routing, stub, track_ys[track_of(stub.net)]);
    }

    // Tracks
    let extent = cell.extent().expect("a cell has shapes");
    let columns = stubs.iter().map(|s| s.at.x);
    let span = (
        extent.x0.min(columns.clone().min().unwrap_or(extent.x0) - routing.track / 2),
        extent.x1.max(columns.max().unwrap_or(extent.x1) + routing.track / 2),
    );
    draw_tracks(kit, &mut cell, &routing, &stubs, &track_ys, span)?;

    // VSS strap, riser and rail
    let rail_top = row_y + first.rail_bottom - rules.met1_space.value;
    let rail = |x0: Nm, x1: Nm| Rect::new(x0, rail_top - RAIL, x1, rail_top);
    let strap = Rect::new(vss_pad.x0, vss_pad.y0, b_x + vss_pad.x1, vss_pad.y0 + RAIL);
    let riser_x = snap_down((row_x + met1_x1 + b_x + row_x + met1_x0 - RAIL) / 2);
    let riser = Rect::new(riser_x, rail_top - RAIL, riser_x + RAIL, strap.y1);
    cell.add(Layer::Met1, strap);
    cell.add(Layer::Met1, riser);

    // Body ties: nfets on met1, pfets through via1 on met2
    let mut vss_parts = vec![riser];
    let mut vdd_parts = Vec::new();
    for (k, r) in rows.iter().enumerate() {
        let (dx, dy) = (row_x + k as Nm * b_x, row_y);
        for body in r.vss.iter().map(|b| b.shift(dx, dy)) {
            cell.add(Layer::Met1, Rect::new(body.x0, rail_top, body.x1, body.y0));
            vss_parts.push(body);
        }
        for body in r.vdd.iter().map(|b| b.shift(dx, dy)) {
            let c = body.centre();
            let (_, cover) = via1_stack(kit, &mut cell, c.x, c.y);
            let drop = Rect::new(cover.x0, rail_top - RAIL, cover.x1, c.y);
            cell.add(Layer::Met2, drop);
            vdd_parts.push(drop);
        }
    }
    let vss_span = bbox(&vss_parts).expect("VSS parts");
    let vdd_span = bbox(&vdd_parts).expect("VDD parts");
    cell.add(Layer::Met1, rail(vss_span.x0, vss_span.x1));
    cell.add(Layer::Met2, rail(vdd_span.x0, vdd_span.x1));
    cell.pin("VSS", Layer::Met1, rail(vss_span.x0, vss_span.x0 + RAIL));
    cell.pin("VDD", Layer::Met2, rail(vdd_span.x0, vdd_span.x0 + RAIL));

    Ok(Built {
        cell,
        schematic: schematic(thin),
        c_fg_cg: element.c_fg_cg,
        c_fg_agg: None,
    })
}
