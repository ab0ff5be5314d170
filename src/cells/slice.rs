// ------------------------------------------------------------------------------
// slice.rs : bit slice, sense amplifier and restore latch
// ------------------------------------------------------------------------------

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{mos_device, MosSize};

use super::pair;

pub const SENSE_PORTS: [&str; 11] = ["RBL", "RBL_B", "D", "D_B", "PRE_B", "SAE", "CAP", "SET", "Q", "VDD", "VSS"];

pub const SLICE_PORTS: [&str; 15] = [
    "D", "Q", "WE", "WE_B", "SG", "SG_B", "RE", "SL", "CG", "PRE_B", "SAE", "CAP", "SET", "VDD", "VSS",
];

const fn size(w: i64, l: i64) -> MosSize {
    MosSize { w, l, fingers: 1 }
}

/// Device sizes of the periphery of one bit. Every PMOS is 0.5 um long, because
/// each of them is off in idle in some state of the slice.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SenseSizes {
    /// Gate-input pair of the sense amplifier, sized from its offset share.
    pub input: MosSize,
    pub tail: MosSize,
    pub cross_n: MosSize,
    pub cross_p: MosSize,
    /// Reset devices of the latch nodes, on while SAE is low.
    pub reset: MosSize,
    /// Bitline precharge and equaliser.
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
            cross_p: size(840, 500),
            reset: size(420, 500),
            precharge: size(840, 500),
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
    pmos(sc, "MRA", s.reset, "OUTA", "SAE", "VDD");
    pmos(sc, "MRB", s.reset, "OUTB", "SAE", "VDD");
    pmos(sc, "MRX", s.reset, "SX", "SAE", "VDD");
    pmos(sc, "MRY", s.reset, "SY", "SAE", "VDD");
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
    fn every_pmos_is_long() {
        let sc = slice_schematic(size(420, 500), &SenseSizes::default());
        for Device::Mos(m) in &sc.devices {
            if m.model == MosModel::Pfet1v8 {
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
        for (a, b) in [("MCA", "MCB"), ("MIA", "MIB"), ("MXA", "MXB"), ("MLA", "MLB"), ("MRA", "MRB"), ("MRX", "MRY"), ("MPA", "MPB")] {
            let (ma, mb) = (find(a), find(b));
            assert_eq!((ma.w, ma.l, ma.fingers), (mb.w, mb.l, mb.fingers), "{} {}", a, b);
        }
    }
}
