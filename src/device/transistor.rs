// ------------------------------------------------------------------------------
// transistor.rs : transistors with joined fingers, tap and terminals
// ------------------------------------------------------------------------------

use super::{body_tap, contact_row, flavour, mosfet, MosLayout, MosSize, NWELL_NTAP_ENCLOSURE};
use crate::circuit::MosModel;
use crate::geom::{bbox, snap_down, Nm, Rect};
use crate::kit::sky130a::Rules;
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

/// A transistor with its fingers joined, a body tap, and met1 terminals.
#[derive(Clone, Debug)]
pub struct Transistor {
    pub model: MosModel,
    pub size: MosSize,
    pub cell: Cell,
    /// The bare device inside `cell`, at the same place.
    pub device: MosLayout,
    pub tap: Rect,
    /// met1 bus under the drain columns.
    pub drain: Rect,
    /// met1 pad over the gate strap.
    pub gate: Rect,
    /// met1 pad over the source bus, under the leftmost source column.
    pub source: Rect,
    /// met1 rail over the tap.
    pub body: Rect,
}

impl Transistor {
    /// Drain, gate, source and body terminals moved by (dx, dy).
    pub fn terminals(&self, dx: Nm, dy: Nm) -> [Rect; 4] {
        [self.drain, self.gate, self.source, self.body].map(|r| r.shift(dx, dy))
    }
}

/// Heights under the diffusion, the same for every size so that transistors
/// side by side line up: the li1 source bus, the met1 drain bus and the tap.
#[derive(Clone, Copy, Debug)]
pub struct Bands {
    pub source: (Nm, Nm),
    pub drain: (Nm, Nm),
    /// Centre of the tap's met1 rail.
    pub rail: Nm,
    pub tap: (Nm, Nm),
}

/// Side of a square met1 pad over one mcon, which also meets met1.6.
pub fn pad_side(rules: &Rules) -> Nm {
    rules.mcon_size.value + 2 * rules.met1_mcon_enclosure_end.value
}

impl Bands {
    pub fn of(rules: &Rules) -> Bands {
        let pad = pad_side(rules);
        let m1_space = rules.met1_space.value;

        // Source bus under the lowest drain strip that any width draws
        let strip_bottom = rules.licon_diff_enclosure_end.value - rules.li_licon_enclosure_end.value;
        let source_top = strip_bottom - rules.li_space.value;
        let source = (source_top - pad, source_top);

        // Drain bus under the source pad
        let drain_top = source.0 - m1_space;
        let drain = (drain_top - pad, drain_top);

        // Tap under the drain bus
        let rail = drain.0 - m1_space - pad / 2;
        let half_tap = rules.licon_size.value / 2 + rules.licon_tap_enclosure_end.value;
        Bands {
            source,
            drain,
            rail,
            tap: (rail - half_tap, rail + half_tap),
        }
    }
}

/// An mcon under a square met1 pad centred at (cx, cy).
fn pad_stack(rules: &Rules, cell: &mut Cell, cx: Nm, cy: Nm) -> Rect {
    let cut = rules.mcon_size.value;
    let side = pad_side(rules);
    cell.add(Layer::Mcon, Rect::centred(cx, cy, cut, cut));
    let pad = Rect::centred(cx, cy, side, side);
    cell.add(Layer::Met1, pad);
    pad
}

/// Draws a transistor of a kit model as `mosfet` does and joins its fingers:
/// sources on li1 to a bus under the diffusion, drains through mcon and met1
/// to a bus under that, gates on an li1 strap over their pads. A body tap
/// (p-tap, or n-tap in the n-well) runs under everything, and each terminal
/// ends on met1.
pub fn transistor(kit: &Kit, model: MosModel, size: MosSize) -> Result<Transistor, String> {
    let rules = kit.rules;
    let flavour = flavour(model, rules);
    let device = mosfet(kit, model, size)?;
    let bands = Bands::of(rules);
    let mut cell = Cell::new(&device.cell.name);
    cell.merge(&device.cell, 0, 0);
    let cut = rules.mcon_size.value;
    let side = pad_side(rules);

    // Sources on li1
    let (s0, s1) = bands.source;
    for strip in &device.sources {
        cell.add(Layer::Li1, Rect::new(strip.x0, s0, strip.x1, strip.y0));
    }
    let last_source = device.sources[device.sources.len() - 1];
    cell.add(
        Layer::Li1,
        Rect::new(device.sources[0].x0, s0, last_source.x1, s1),
    );
    let source = pad_stack(rules, &mut cell, device.sources[0].centre().x, (s0 + s1) / 2);

    // Drains on met1
    let (d0, d1) = bands.drain;
    let column_half = cut / 2 + rules.met1_mcon_enclosure.value;
    let mut drain_top = d1;
    for strip in &device.drains {
        let cx = strip.centre().x;
        let ys = contact_row(strip.y0, strip.y1, cut, rules.mcon_space.value);
        for y in &ys {
            cell.add(
                Layer::Mcon,
                Rect::new(cx - cut / 2, *y, cx - cut / 2 + cut, y + cut),
            );
        }
        let top = ys[ys.len() - 1] + cut + rules.met1_mcon_enclosure_end.value;
        cell.add(
            Layer::Met1,
            Rect::new(cx - column_half, d0, cx + column_half, top),
        );
        drain_top = drain_top.max(top);
    }
    let first_drain = device.drains[0].centre().x;
    let last_drain = device.drains[device.drains.len() - 1].centre().x;
    let drain = Rect::new(first_drain - side / 2, d0, last_drain + side / 2, d1);
    cell.add(Layer::Met1, drain);

    // Gates on an li1 strap, the met1 pad clear of the drain columns
    let pads = &device.gate_pads;
    let (first_pad, last_pad) = (pads[0], pads[pads.len() - 1]);
    let gx = snap_down((first_pad.x0 + last_pad.x1) / 2);
    let gy = first_pad
        .centre()
        .y
        .max(drain_top + rules.met1_space.value + side / 2);
    cell.add(
        Layer::Li1,
        Rect::new(
            first_pad.x0,
            (first_pad.y1 - rules.li_width.value).min(gy - cut / 2),
            last_pad.x1,
            first_pad.y1.max(gy - cut / 2 + cut),
        ),
    );
    let gate = pad_stack(rules, &mut cell, gx, gy);

    // Body tap with its met1 rail
    let (t0, t1) = bands.tap;
    let tap = Rect::new(device.diff.x0, t0, device.diff.x1, t1);
    let (tap_cell, tap_li) = body_tap(kit, tap)?;
    cell.merge(&tap_cell, 0, 0);
    let body = Rect::new(tap_li.x0, bands.rail - side / 2, tap_li.x1, bands.rail + side / 2);
    let end = rules.met1_mcon_enclosure.value;
    for x in contact_row(body.x0 + end, body.x1 - end, cut, rules.mcon_space.value) {
        cell.add(
            Layer::Mcon,
            Rect::new(x, bands.rail - cut / 2, x + cut, bands.rail - cut / 2 + cut),
        );
    }
    cell.add(Layer::Met1, body);

    // Tap implant, n-well and thick-oxide marker
    cell.add(flavour.tap_implant, tap.grow(rules.implant_diff_enclosure.value));
    if flavour.nwell {
        let around_tap = tap.grow(NWELL_NTAP_ENCLOSURE.value);
        let well = bbox(device.cell.on(Layer::Nwell).chain([&around_tap])).expect("an n-well");
        cell.add(Layer::Nwell, well);
    }
    if flavour.thick_oxide {
        let marked = [
            device.core,
            tap,
            device.diff.grow(rules.hvntm_diff_enclosure.value),
        ];
        cell.add(
            Layer::Hvi,
            bbox(&marked)
                .expect("a core")
                .grow(rules.hvi_diff_enclosure.value),
        );
    }
    Ok(Transistor {
        model,
        size,
        cell,
        device,
        tap,
        drain,
        gate,
        source,
        body,
    })
}
