// ------------------------------------------------------------------------------
// tgate.rs : transmission gate of an nfet and a pfet
// ------------------------------------------------------------------------------

use super::{transistor, via1_stack, MosSize, Transistor, NWELL_NDIFF_SPACE, NWELL_PTAP_SPACE};
use crate::circuit::MosModel;
use crate::geom::{snap_up, Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

/// An nfet_01v8 and a pfet_01v8 in parallel, with met1 terminals.
#[derive(Clone, Debug)]
pub struct TransmissionGate {
    pub cell: Cell,
    /// The nfet, at the origin.
    pub n: Transistor,
    /// The pfet, `p_offset` to the right of its own origin.
    pub p: Transistor,
    pub p_offset: Nm,
    /// Both sources: the nfet's source pad, tied to the pfet's on met2.
    pub a: Rect,
    /// Both drains: one met1 bus under the two.
    pub b: Rect,
    pub en: Rect,
    pub en_b: Rect,
    pub vdd: Rect,
    pub vss: Rect,
}

/// Draws a transmission gate: the nfet on the left, the pfet's n-well at the
/// n-diffusion spacing (diff/tap.9) to its right.
pub fn transmission_gate(kit: &Kit, n_size: MosSize, p_size: MosSize) -> Result<TransmissionGate, String> {
    let n = transistor(kit, MosModel::Nfet1v8, n_size)?;
    let p = transistor(kit, MosModel::Pfet1v8, p_size)?;
    let well_x0 = p
        .cell
        .on(Layer::Nwell)
        .map(|r| r.x0)
        .min()
        .expect("a pfet has an n-well");
    let clear = (n.device.diff.x1 + NWELL_NDIFF_SPACE.value).max(n.tap.x1 + NWELL_PTAP_SPACE.value);
    let dx = snap_up(clear - well_x0);
    let mut cell = Cell::new("tgate");
    cell.merge(&n.cell, 0, 0);
    cell.merge(&p.cell, dx, 0);
    let [p_drain, p_gate, p_source, p_body] = p.terminals(dx, 0);

    // Sources tied on met2
    let (_, left) = via1_stack(kit, &mut cell, n.source.centre().x, n.source.centre().y);
    let (_, right) = via1_stack(kit, &mut cell, p_source.centre().x, p_source.centre().y);
    cell.add(Layer::Met2, left.union(&right));

    // Drains tied on met1 in the drain band
    let b = n.drain.union(&p_drain);
    cell.add(Layer::Met1, b);

    Ok(TransmissionGate {
        cell,
        a: n.source,
        b,
        en: n.gate,
        en_b: p_gate,
        vdd: p_body,
        vss: n.body,
        n,
        p,
        p_offset: dx,
    })
}
