// ------------------------------------------------------------------------------
// device/mod.rs : own MOSFET, contact and tap generators
// ------------------------------------------------------------------------------

use crate::circuit::{Mos, MosModel};
use crate::geom::{Nm, Rect};
use crate::kit::sky130a::Rules;
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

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
#[derive(Clone, Copy, Debug)]
pub struct MosSize {
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

impl MosSize {
    pub fn check(&self, model: MosModel, rules: &Rules) -> Result<(), String> {
        let (w_min, l_min) = match model {
            MosModel::Nfet5v => (420, rules.poly_length_mv.value),
            _ => (420, 150),
        };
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
fn sd_length(rules: &Rules) -> Nm {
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

/// Draws an n-channel thick-oxide transistor (nfet_g5v0d10v5) with its gates
/// vertical, the channel width along y from 0 to W, and a poly contact above
/// every finger. Fingers alternate source and drain from the left.
pub fn nfet_g5v0d10v5(kit: &Kit, size: MosSize) -> Result<MosLayout, String> {
    let rules = kit.rules;
    size.check(MosModel::Nfet5v, rules)?;
    let mut cell = Cell::new("nfet_g5v0d10v5");
    let sd = sd_length(rules);
    let lic = rules.licon_size.value;
    let w = size.w;
    let l = size.l;
    let n = size.fingers as Nm;
    let width = (n + 1) * sd + n * l;
    let diff = Rect::new(0, 0, width, w);
    cell.add(Layer::Diff, diff);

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

    let mut gate_pads = Vec::new();
    let pc_bottom = w + rules.polycon_diff_space.value;
    let pc_top = pc_bottom + lic;
    let poly_top = pc_top + rules.licon_poly_enclosure_end.value;
    for finger in 0..n {
        let gx0 = sd + finger * (sd + l);
        let gcx = gx0 + l / 2;
        cell.add(
            Layer::Poly,
            Rect::new(gx0, -rules.poly_endcap.value, gx0 + l, poly_top),
        );
        let licon = Rect::new(gcx - lic / 2, pc_bottom, gcx - lic / 2 + lic, pc_top);
        cell.add(Layer::Licon, licon);
        cell.add(Layer::Npc, licon.grow(rules.npc_polycon_enclosure.value));
        let pad = Rect::new(licon.x0 - li_end, licon.y0 - 40, licon.x1 + li_end, licon.y1 + 40);
        cell.add(Layer::Li1, pad);
        gate_pads.push(pad);
    }

    let core = Rect::new(0, -rules.poly_endcap.value, width, poly_top);
    cell.add(Layer::Nsdm, diff.grow(rules.implant_diff_enclosure.value));
    cell.add(Layer::Hvntm, diff.grow(rules.hvntm_diff_enclosure.value));
    Ok(MosLayout {
        cell,
        diff,
        gate_pads,
        sources,
        drains,
        core,
    })
}

/// Draws a p-substrate tap of the given diffusion rectangle with a row of
/// contacts and an li1 strip over them. Implant and thick-oxide layers are the
/// caller's, because they must be merged with the transistor's.
pub fn ptap(kit: &Kit, tap: Rect) -> Result<(Cell, Rect), String> {
    let rules = kit.rules;
    let lic = rules.licon_size.value;
    let enc = rules.licon_tap_enclosure_end.value;
    if tap.height() < lic + 2 * enc || tap.width() < lic + 2 * enc {
        return Err(format!("tap {} is too small for a contact", tap));
    }
    let mut cell = Cell::new("ptap");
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
}
