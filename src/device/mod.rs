// ------------------------------------------------------------------------------
// device/mod.rs : own MOSFET, contact and tap generators
// ------------------------------------------------------------------------------

pub mod tgate;
pub mod transistor;

pub use tgate::{transmission_gate, TransmissionGate};
pub use transistor::{transistor, Transistor};

use crate::circuit::{Mos, MosModel};
use crate::geom::{snap_up, Nm, Rect};
use crate::kit::sky130a::{Rule, Rules};
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

// ------------------------------------------------------------------------------
// Rules the kit's table leaves out
// ------------------------------------------------------------------------------

pub const GATE_WIDTH_MIN: Rule = Rule { name: "diff/tap.2", value: 420 };
pub const NWELL_WIDTH: Rule = Rule { name: "nwell.1", value: 840 };
pub const NWELL_PDIFF_ENCLOSURE: Rule = Rule { name: "diff/tap.8", value: 180 };
pub const NWELL_NDIFF_SPACE: Rule = Rule { name: "diff/tap.9", value: 340 };
pub const NWELL_NTAP_ENCLOSURE: Rule = Rule { name: "diff/tap.10", value: 180 };
pub const NWELL_PTAP_SPACE: Rule = Rule { name: "diff/tap.11", value: 130 };
pub const POLYCON_PDIFF_SPACE: Rule = Rule { name: "licon.9 + psdm.5a", value: 235 };
pub const HVTP_PFET_ENCLOSURE: Rule = Rule { name: "hvtp.3", value: 180 };
pub const NPC_SPACE: Rule = Rule { name: "npc.2", value: 270 };

/// li1 of a gate pad past its contact along y; li.5 is met along x.
const GATE_PAD_Y: Nm = 40;

// ------------------------------------------------------------------------------
// Models
// ------------------------------------------------------------------------------

/// What sets one kit model apart in the drawing.
#[derive(Clone, Copy, Debug)]
pub struct Flavour {
    pub w_min: Nm,
    pub l_min: Nm,
    /// Implant over the channel's diffusion.
    pub implant: Layer,
    /// Implant over the body tap.
    pub tap_implant: Layer,
    /// Poly contact to the channel's diffusion.
    pub polycon_space: Nm,
    pub nwell: bool,
    pub hvtp: bool,
    pub thick_oxide: bool,
}

/// The drawing flavour of a kit model.
pub fn flavour(model: MosModel, rules: &Rules) -> Flavour {
    let n_type = Flavour {
        w_min: GATE_WIDTH_MIN.value,
        l_min: rules.poly_width.value,
        implant: Layer::Nsdm,
        tap_implant: Layer::Psdm,
        polycon_space: rules.polycon_diff_space.value,
        nwell: false,
        hvtp: false,
        thick_oxide: false,
    };
    let p_type = Flavour {
        implant: Layer::Psdm,
        tap_implant: Layer::Nsdm,
        polycon_space: POLYCON_PDIFF_SPACE.value,
        nwell: true,
        ..n_type
    };
    match model {
        MosModel::Nfet5v => Flavour {
            l_min: rules.poly_length_mv.value,
            thick_oxide: true,
            ..n_type
        },
        MosModel::Nfet1v8 => n_type,
        MosModel::Pfet1v8 => p_type,
        MosModel::Pfet1v8Hvt => Flavour { hvtp: true, ..p_type },
    }
}

/// A drawn transistor and the li1 places that the caller wires to.
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub cell: Cell,
    pub diff: Rect,
    /// li1 pad over each gate contact, at the top end of its finger.
    pub gate_pads: Vec<Rect>,
    /// li1 strips over the source columns, left to right.
    pub sources: Vec<Rect>,
    /// li1 strips over the drain columns, left to right.
    pub drains: Vec<Rect>,
    /// Everything that the thick-oxide and implant layers must cover.
    pub core: Rect,
}

/// Sizes of a drawn MOSFET.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosSize {
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

impl MosSize {
    pub fn check(&self, model: MosModel, rules: &Rules) -> Result<(), String> {
        let Flavour { w_min, l_min, .. } = flavour(model, rules);
        if self.fingers == 0 {
            return Err("a transistor needs at least one finger".into());
        }
        if self.w < w_min || self.l < l_min {
            return Err(format!(
                "{} at W {} nm and L {} nm is below W {} nm or L {} nm",
                model.spice_name(),
                self.w,
                self.l,
                w_min,
                l_min
            ));
        }
        if self.w % 10 != 0 || self.l % 10 != 0 {
            return Err("W and L must be multiples of 10 nm".into());
        }
        Ok(())
    }
}

/// Source and drain length beside a gate: contact to gate, contact, diffusion enclosure.
pub fn sd_length(rules: &Rules) -> Nm {
    (rules.licon_diff_enclosure_end.value + rules.licon_size.value + rules.licon_diff_enclosure_end.value)
        .max(290)
}

/// Contacts along a column of the given span, at the minimum pitch, centred.
pub fn contact_row(lo: Nm, hi: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let span = hi - lo;
    if span < size {
        return Vec::new();
    }
    let count = ((span - size) / (size + space) + 1) as usize;
    let used = count as Nm * size + (count as Nm - 1) * space;
    let start = lo + ((span - used) / 2 / 5) * 5;
    (0..count).map(|i| start + i as Nm * (size + space)).collect()
}

/// Rectangles along x, with neighbours closer than `space` drawn as one.
fn joined(rects: &[Rect], space: Nm) -> Vec<Rect> {
    let mut out: Vec<Rect> = Vec::new();
    for r in rects {
        match out.last_mut() {
            Some(last) if r.x0 - last.x1 < space => *last = last.union(r),
            _ => out.push(*r),
        }
    }
    out
}

/// Height of the gate contacts' lower edge above the diffusion's top edge.
/// A gate pad that faces the source and drain strips across less than the li1
/// space (in Euclidean distance) is lifted until it clears them.
fn gate_contact_lift(rules: &Rules, flavour: &Flavour, gate_pad: Rect, strip: Rect, w: Nm) -> Nm {
    let space = rules.li_space.value;
    let along = (gate_pad.x0 - strip.x1).max(0);
    let base = flavour.polycon_space;
    if along >= space {
        return base;
    }
    let across = (((space * space - along * along) as f64).sqrt().ceil()) as Nm;
    let bottom = snap_up(strip.y1 + across + GATE_PAD_Y);
    base.max(bottom - w)
}

/// Draws a transistor of a kit model with its gates vertical, the channel
/// width along y from 0 to W, and a poly contact above every finger. Fingers
/// alternate source and drain from the left. Gate heads, npc and gate pads of
/// fingers closer than their spacing rules are drawn as one bar.
pub fn mosfet(kit: &Kit, model: MosModel, size: MosSize) -> Result<MosLayout, String> {
    mosfet_with_sd(kit, model, size, sd_length(kit.rules))
}

/// Draws a transistor as `mosfet` does, with every source and drain `sd`
/// long, so that gates of different lengths can share one gate pitch.
pub fn mosfet_with_sd(kit: &Kit, model: MosModel, size: MosSize, sd: Nm) -> Result<MosLayout, String> {
    let rules = kit.rules;
    size.check(model, rules)?;
    if sd < sd_length(rules) || sd % 10 != 0 {
        return Err(format!(
            "source and drain length {} nm is under {} nm or off the 10 nm grid",
            sd,
            sd_length(rules)
        ));
    }
    let flavour = flavour(model, rules);
    let mut cell = Cell::new(short_name(model));
    let lic = rules.licon_size.value;
    let w = size.w;
    let l = size.l;
    let n = size.fingers as Nm;
    let width = (n + 1) * sd + n * l;
    let diff = Rect::new(0, 0, width, w);
    cell.add(Layer::Diff, diff);

    // Source and drain columns
    let enc_end = rules.licon_diff_enclosure_end.value;
    let rows = contact_row(enc_end, w - enc_end, lic, rules.licon_space.value);
    if rows.is_empty() {
        return Err(format!("W {} nm leaves no room for a diffusion contact", w));
    }
    let li_end = rules.li_licon_enclosure_end.value;
    let mut sources = Vec::new();
    let mut drains = Vec::new();
    for column in 0..=n {
        let x0 = column * (sd + l);
        let cx = x0 + sd / 2;
        let lx = cx - lic / 2;
        for y in &rows {
            cell.add(Layer::Licon, Rect::new(lx, *y, lx + lic, y + lic));
        }
        let strip = Rect::new(
            lx,
            rows[0] - li_end,
            lx + lic,
            rows[rows.len() - 1] + lic + li_end,
        );
        cell.add(Layer::Li1, strip);
        if column % 2 == 0 {
            sources.push(strip);
        } else {
            drains.push(strip);
        }
    }

    // Gates with a contact above each finger
    let gate_x0 = |finger: Nm| sd + finger * (sd + l);
    let pad_at = |bottom: Nm, finger: Nm| {
        let lx = gate_x0(finger) + l / 2 - lic / 2;
        Rect::new(lx - li_end, bottom - GATE_PAD_Y, lx + lic + li_end, bottom + lic + GATE_PAD_Y)
    };
    let lowest_pad = pad_at(w + flavour.polycon_space, 0);
    let pc_bottom = w + gate_contact_lift(rules, &flavour, lowest_pad, sources[0], w);
    let pc_top = pc_bottom + lic;
    let poly_top = pc_top + rules.licon_poly_enclosure_end.value;
    let head_width = lic + 2 * rules.licon_poly_enclosure.value;
    let head_bottom = pc_bottom - rules.licon_poly_enclosure_end.value;
    let mut heads = Vec::new();
    let mut npcs = Vec::new();
    let mut gate_pads = Vec::new();
    for finger in 0..n {
        let gx0 = gate_x0(finger);
        let gcx = gx0 + l / 2;
        cell.add(
            Layer::Poly,
            Rect::new(gx0, -rules.poly_endcap.value, gx0 + l, poly_top),
        );
        if l < head_width {
            heads.push(Rect::new(gcx - head_width / 2, head_bottom, gcx + head_width / 2, poly_top));
        }
        let licon = Rect::new(gcx - lic / 2, pc_bottom, gcx - lic / 2 + lic, pc_top);
        cell.add(Layer::Licon, licon);
        npcs.push(licon.grow(rules.npc_polycon_enclosure.value));
        gate_pads.push(pad_at(pc_bottom, finger));
    }
    cell.add_all(Layer::Poly, joined(&heads, rules.poly_space.value));
    cell.add_all(Layer::Npc, joined(&npcs, NPC_SPACE.value));
    cell.add_all(Layer::Li1, joined(&gate_pads, rules.li_space.value));

    // Implants, well and threshold layers
    let core = Rect::new(0, -rules.poly_endcap.value, width, poly_top);
    cell.add(flavour.implant, diff.grow(rules.implant_diff_enclosure.value));
    if flavour.thick_oxide {
        cell.add(Layer::Hvntm, diff.grow(rules.hvntm_diff_enclosure.value));
    }
    if flavour.nwell {
        cell.add(Layer::Nwell, at_least(diff.grow(NWELL_PDIFF_ENCLOSURE.value), NWELL_WIDTH.value));
    }
    if flavour.hvtp {
        cell.add(Layer::Hvtp, diff.grow(HVTP_PFET_ENCLOSURE.value));
    }
    Ok(MosLayout {
        cell,
        diff,
        gate_pads,
        sources,
        drains,
        core,
    })
}

/// The model's name without the kit's prefix, as in nfet_01v8.
pub fn short_name(model: MosModel) -> &'static str {
    model.spice_name().trim_start_matches("sky130_fd_pr__")
}

/// Draws an n-channel thick-oxide transistor (nfet_g5v0d10v5), as `mosfet`.
pub fn nfet_g5v0d10v5(kit: &Kit, size: MosSize) -> Result<MosLayout, String> {
    mosfet(kit, MosModel::Nfet5v, size)
}

/// A rectangle grown about its centre to a minimum width and height.
pub fn at_least(r: Rect, min: Nm) -> Rect {
    let half = |short: Nm| snap_up((short.max(0) + 1) / 2);
    r.grow_xy(half(min - r.width()), half(min - r.height()))
}

/// Draws a p-substrate tap of the given diffusion rectangle with a row of
/// contacts and an li1 strip over them. Implant and thick-oxide layers are the
/// caller's, because they must be merged with the transistor's.
pub fn ptap(kit: &Kit, tap: Rect) -> Result<(Cell, Rect), String> {
    body_tap(kit, tap)
}

/// Draws a tap as `ptap` does; the implant that the caller draws over it
/// makes it a p-tap (psdm) or an n-tap (nsdm).
pub fn body_tap(kit: &Kit, tap: Rect) -> Result<(Cell, Rect), String> {
    let rules = kit.rules;
    let lic = rules.licon_size.value;
    let enc = rules.licon_tap_enclosure_end.value;
    if tap.height() < lic + 2 * enc || tap.width() < lic + 2 * enc {
        return Err(format!("tap {} is too small for a contact", tap));
    }
    let mut cell = Cell::new("tap");
    cell.add(Layer::Tap, tap);
    let cy = tap.centre().y;
    let xs = contact_row(tap.x0 + enc, tap.x1 - enc, lic, rules.licon_space.value);
    for x in &xs {
        cell.add(Layer::Licon, Rect::new(*x, cy - lic / 2, x + lic, cy - lic / 2 + lic));
    }
    let li_end = rules.li_licon_enclosure_end.value;
    let strip = Rect::new(
        xs[0] - li_end,
        cy - lic / 2,
        xs[xs.len() - 1] + lic + li_end,
        cy - lic / 2 + lic,
    );
    cell.add(Layer::Li1, strip);
    Ok((cell, strip))
}

/// An mcon with its met1 cover on an li1 place, centred at (cx, cy).
pub fn mcon_stack(kit: &Kit, cell: &mut Cell, cx: Nm, cy: Nm) -> Rect {
    let rules = kit.rules;
    let size = rules.mcon_size.value;
    let cut = Rect::centred(cx, cy, size, size);
    cell.add(Layer::Mcon, cut);
    let m1 = cut.grow_xy(rules.met1_mcon_enclosure_end.value, rules.met1_mcon_enclosure.value);
    cell.add(Layer::Met1, m1);
    m1
}

/// A via1 with met1 and met2 covers, centred at (cx, cy).
pub fn via1_stack(kit: &Kit, cell: &mut Cell, cx: Nm, cy: Nm) -> (Rect, Rect) {
    let rules = kit.rules;
    let size = rules.via1_size.value;
    let cut = Rect::centred(cx, cy, size, size);
    cell.add(Layer::Via1, cut);
    let m1 = cut.grow_xy(rules.met1_via1_enclosure_end.value, rules.met1_via1_enclosure.value);
    let m2 = cut.grow_xy(rules.met2_via1_enclosure.value, rules.met2_via1_enclosure_end.value);
    cell.add(Layer::Met1, m1);
    cell.add(Layer::Met2, m2);
    (m1, m2)
}

/// The schematic device of a drawn transistor.
pub fn mos_device(name: &str, model: MosModel, size: MosSize, pins: [&str; 4]) -> Mos {
    Mos {
        name: name.to_string(),
        model,
        drain: pins[0].to_string(),
        gate: pins[1].to_string(),
        source: pins[2].to_string(),
        body: pins[3].to_string(),
        w: size.w,
        l: size.l,
        fingers: size.fingers,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    #[test]
    fn contact_row_fits() {
        let xs = contact_row(60, 940, 170, 170);
        assert_eq!(xs.len(), 3);
        assert!(xs[0] >= 60);
        assert!(xs[2] + 170 <= 940);
        assert!(contact_row(0, 100, 170, 170).is_empty());
    }

    #[test]
    fn nfet_refuses_short_gate() {
        let kit = kit::by_name("sky130A").unwrap();
        let size = MosSize { w: 1000, l: 495, fingers: 1 };
        assert!(nfet_g5v0d10v5(&kit, size).is_err());
        let size = MosSize { w: 1000, l: 500, fingers: 1 };
        assert!(nfet_g5v0d10v5(&kit, size).is_ok());
    }

    #[test]
    fn nfet_fingers_alternate() {
        let kit = kit::by_name("sky130A").unwrap();
        let size = MosSize { w: 1000, l: 800, fingers: 2 };
        let m = nfet_g5v0d10v5(&kit, size).unwrap();
        assert_eq!(m.sources.len(), 2);
        assert_eq!(m.drains.len(), 1);
        assert_eq!(m.gate_pads.len(), 2);
        assert!(m.cell.off_grid().is_none());
    }

    #[test]
    fn long_sources_part_short_gates() {
        let kit = kit::by_name("sky130A").unwrap();
        let size = MosSize { w: 420, l: 150, fingers: 2 };
        let joined = mosfet(&kit, MosModel::Nfet1v8, size).unwrap();
        let apart = mosfet_with_sd(&kit, MosModel::Nfet1v8, size, 640).unwrap();
        let pads = |m: &MosLayout| m.cell.on(Layer::Li1).filter(|r| r.y0 > m.diff.y1).count();
        assert_eq!(pads(&joined), 1);
        assert_eq!(pads(&apart), 2);
        assert_eq!(apart.diff.width(), 3 * 640 + 2 * 150);
        assert_eq!(apart.sources[1].centre().x - apart.sources[0].centre().x, 2 * (640 + 150));
        assert!(mosfet_with_sd(&kit, MosModel::Nfet1v8, size, 280).is_err());
        assert!(mosfet_with_sd(&kit, MosModel::Nfet1v8, size, 645).is_err());
    }
}
