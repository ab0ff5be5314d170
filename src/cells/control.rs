// ------------------------------------------------------------------------------
// control.rs : control block of the register and its replica timing
// ------------------------------------------------------------------------------

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{mos_device, MosSize};
use crate::geom::{Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::connect::trace;

use super::logic::{self, Block, Edge, Group};
use super::slice::{self, SenseSizes};

/// Inputs SET, RE, WE, ERASE and the replica bitline; outputs the slice buses.
pub const CONTROL_PORTS: [&str; 16] = [
    "SET", "RE", "WE", "ERASE", "RBLR", "WE_L", "WE_B", "SG", "SG_B", "RE_L", "PRE_B", "SAE", "CAP", "SET_L", "VDD",
    "VSS",
];

const fn size(w: i64, l: i64) -> MosSize {
    MosSize { w, l, fingers: 1 }
}

const LOGIC_N: MosSize = size(420, 150);
const LOGIC_P: MosSize = size(840, 500);
const GATE_N: MosSize = size(840, 150);
const STACK_P: MosSize = size(2000, 500);
const DECODE_N: MosSize = size(1000, 150);
const BUS_N: MosSize = size(1000, 150);
const BUS_P: MosSize = size(2000, 500);
/// The read-gate driver pulls RE_L down at twice the strength of the other
/// buses: at sf_cold the bitlines fall fastest, and they must stop soon after SAE.
const RE_BUS_N: MosSize = size(2000, 150);
const SAE_N: MosSize = size(6000, 150);
const SAE_P: MosSize = size(12000, 500);
/// Detector of the replica bitline: a wide PMOS puts its threshold near the
/// PMOS threshold under VDD, so it fires as early in the fall as an inverter can.
const DETECT_N: MosSize = size(420, 150);
pub const DETECT_P: MosSize = size(3000, 500);
/// Delay from SAE to CAP: four inverters of 1 um gates, 3.4 ns at tt in the
/// register, after the slowest decision of the sense latch (0.95 ns).
pub const DELAY: MosSize = size(420, 1000);
pub const DELAY_STAGES: usize = 4;

/// The replica slice's bitline gate capacitor, the least device: its bitline
/// carries about 13 fF with the wire to the control block against 39 fF on
/// RBL, and falls about three times as fast. The detector fires late in the
/// replica's fall, about 1.1 V down, when the real bitlines have fallen about
/// 0.35 V; by the time SAE reaches them they are 0.6 to 0.9 V down.
pub const REPLICA_CAP: MosSize = size(420, 150);

fn nmos(sc: &mut Subckt, name: &str, s: MosSize, d: &str, g: &str, src: &str) {
    sc.add(Device::Mos(mos_device(name, MosModel::Nfet1v8, s, [d, g, src, "VSS"])));
}

fn pmos(sc: &mut Subckt, name: &str, s: MosSize, d: &str, g: &str, src: &str) {
    sc.add(Device::Mos(mos_device(name, MosModel::Pfet1v8, s, [d, g, src, "VDD"])));
}

fn inverter(sc: &mut Subckt, name: &str, n: MosSize, p: MosSize, a: &str, y: &str) {
    nmos(sc, &format!("{}N", name), n, y, a, "VSS");
    pmos(sc, &format!("{}P", name), p, y, a, "VDD");
}

fn nand2(sc: &mut Subckt, name: &str, a: &str, b: &str, y: &str) {
    let mid = format!("{}M", name);
    nmos(sc, &format!("{}NA", name), GATE_N, y, a, &mid);
    nmos(sc, &format!("{}NB", name), GATE_N, &mid, b, "VSS");
    pmos(sc, &format!("{}PA", name), LOGIC_P, y, a, "VDD");
    pmos(sc, &format!("{}PB", name), LOGIC_P, y, b, "VDD");
}

fn nand_n(sc: &mut Subckt, name: &str, inputs: &[&str], n: MosSize, y: &str) {
    let letters = ["A", "B", "C", "D"];
    let mut upper = y.to_string();
    for (k, input) in inputs.iter().enumerate() {
        let lower = if k + 1 == inputs.len() { "VSS".to_string() } else { format!("{}M{}", name, k + 1) };
        nmos(sc, &format!("{}N{}", name, letters[k]), n, &upper, input, &lower);
        pmos(sc, &format!("{}P{}", name, letters[k]), LOGIC_P, y, input, "VDD");
        upper = lower;
    }
}

/// y = not ((a and b) or c).
fn aoi21(sc: &mut Subckt, name: &str, a: &str, b: &str, c: &str, y: &str) {
    let (nm, pm) = (format!("{}NM", name), format!("{}PM", name));
    nmos(sc, &format!("{}NA", name), GATE_N, y, a, &nm);
    nmos(sc, &format!("{}NB", name), GATE_N, &nm, b, "VSS");
    nmos(sc, &format!("{}NC", name), GATE_N, y, c, "VSS");
    pmos(sc, &format!("{}PA", name), STACK_P, &pm, a, "VDD");
    pmos(sc, &format!("{}PB", name), STACK_P, &pm, b, "VDD");
    pmos(sc, &format!("{}PC", name), STACK_P, y, c, &pm);
}

fn nand3(sc: &mut Subckt, name: &str, inputs: [&str; 3], y: &str) {
    nand_n(sc, name, &inputs, GATE_N, y);
}

fn nand4(sc: &mut Subckt, name: &str, inputs: [&str; 4], y: &str) {
    nand_n(sc, name, &inputs, DECODE_N, y);
}

/// The control block, static CMOS.
///
/// Each of SET, RE, WE and ERASE acts only while it is the one input high;
/// two or more at once leave every gate off, the precharge on and Q held, as
/// in idle. The source gates are on in set, read and erase, the read gates in
/// set and in read until SAE, the write gates in program. PRE_B is high, the
/// precharge off, only in read. SAE is set when the replica bitline has fallen
/// past the detector's threshold and holds until RE falls; CAP follows SAE
/// after the delay line and falls with it.
///
/// The decode is four NAND4 gates on the inputs and their complements, whose
/// active-low outputs drive the bus drivers directly: no PMOS stack, and one
/// small gate between an input and a bus. A decode of NOR3 stacks into wide
/// drivers took 1.9 ns from SET to SG and drew 0.46 pJ a bit in a restore.
pub fn control_schematic() -> Subckt {
    let mut sc = Subckt::new("nvctrl", &CONTROL_PORTS);

    // Mode decode
    for (input, complement) in [("SET", "SET_N"), ("RE", "RE_N"), ("WE", "WE_N"), ("ERASE", "ERASE_N")] {
        inverter(&mut sc, &format!("IN{}", input), LOGIC_N, LOGIC_P, input, complement);
    }
    nand4(&mut sc, "DS", ["SET", "RE_N", "WE_N", "ERASE_N"], "SET_OKB");
    nand4(&mut sc, "DR", ["RE", "SET_N", "WE_N", "ERASE_N"], "RE_OKB");
    nand4(&mut sc, "DW", ["WE", "SET_N", "RE_N", "ERASE_N"], "WE_OKB");
    nand4(&mut sc, "DE", ["ERASE", "SET_N", "RE_N", "WE_N"], "ER_OKB");
    inverter(&mut sc, "ISO", LOGIC_N, LOGIC_P, "SET_OKB", "SET_OK");
    inverter(&mut sc, "IRO", LOGIC_N, LOGIC_P, "RE_OKB", "RE_OK");

    // Source gates in set, read and erase, both edges two stages from the decode
    nand3(&mut sc, "GS", ["SET_OKB", "RE_OKB", "ER_OKB"], "SG_P");
    inverter(&mut sc, "ISG", LOGIC_N, LOGIC_P, "SG_P", "SG_N");
    inverter(&mut sc, "BSG", BUS_N, BUS_P, "SG_N", "SG");
    inverter(&mut sc, "BSGB", BUS_N, BUS_P, "SG_P", "SG_B");

    // Write gates in program
    inverter(&mut sc, "IWO", LOGIC_N, LOGIC_P, "WE_OKB", "WE_OK");
    inverter(&mut sc, "BWEB", BUS_N, BUS_P, "WE_OK", "WE_B");
    inverter(&mut sc, "BWE", BUS_N, BUS_P, "WE_OKB", "WE_L");

    // Restore latches set, precharge off while reading
    inverter(&mut sc, "BSL", BUS_N, BUS_P, "SET_OKB", "SET_L");
    inverter(&mut sc, "BPR", BUS_N, BUS_P, "RE_OKB", "PRE_B");

    // Replica detector and the SAE latch, set by TRIP while reading
    inverter(&mut sc, "IDT", DETECT_N, DETECT_P, "RBLR", "TRIP");
    pmos(&mut sc, "MLR", LOGIC_P, "SAE_N", "RE_OK", "VDD");
    nmos(&mut sc, "MLS", size(1000, 150), "SAE_N", "TRIP", "LS");
    nmos(&mut sc, "MLE", size(1000, 150), "LS", "RE_OK", "VSS");
    inverter(&mut sc, "ILK", LOGIC_N, size(420, 500), "SAE_N", "SAE_K");
    nmos(&mut sc, "MKN", LOGIC_N, "SAE_N", "SAE_K", "LK");
    nmos(&mut sc, "MKE", LOGIC_N, "LK", "RE_OK", "VSS");
    pmos(&mut sc, "MKP", size(420, 500), "SAE_N", "SAE_K", "VDD");
    inverter(&mut sc, "BSAE", SAE_N, SAE_P, "SAE_N", "SAE");
    // The read gates hold the replica bitline mid-way once SAE fires, where the
    // detector would conduct through both devices until RE falls; pull it down.
    nmos(&mut sc, "MRD", LOGIC_N, "RBLR", "SAE", "VSS");

    // Read gates in set, and in read until SAE. Two stages from SAE_N to RE_L:
    // at sf_cold the cells pull the bitlines down about 0.3 V a ns, and with
    // four stages they had fallen under the latch's inputs before it decided.
    aoi21(&mut sc, "GRE", "RE_OK", "SAE_N", "SET_OK", "RE_LB");
    inverter(&mut sc, "BRE", RE_BUS_N, BUS_P, "RE_LB", "RE_L");
    // TRIP pulls RE_L down at once in read, overriding its driver for the
    // half nanosecond until SAE_N reaches it: at sf_cold the bitlines fell
    // another 0.6 V after TRIP, past the inputs of the sense latch.
    nmos(&mut sc, "MKR", RE_BUS_N, "RE_L", "TRIP", "KR");
    nmos(&mut sc, "MKQ", RE_BUS_N, "KR", "RE_OK", "VSS");

    // Capture: SAE and SAE delayed
    let mut previous = "SAE_K".to_string();
    for k in 1..=DELAY_STAGES {
        let next = format!("DL{}", k);
        inverter(&mut sc, &format!("ID{}", k), DELAY, DELAY, &previous, &next);
        previous = next;
    }
    nand2(&mut sc, "GC", "SAE_K", &previous, "CAP_B");
    inverter(&mut sc, "BCAP", BUS_N, BUS_P, "CAP_B", "CAP");
    sc
}

// ------------------------------------------------------------------------------
// Layout
// ------------------------------------------------------------------------------

/// Widest finger of an nfet and of a pfet in the drawn control block.
const FINGER_N: Nm = 1_000;
const FINGER_P: Nm = 2_000;

/// Inputs pinned inside the block.
pub const INPUTS: [&str; 4] = ["SET", "RE", "WE", "ERASE"];

fn inverter_group(name: &str) -> Group {
    Group::of(&[&format!("{}N", name)], &[&format!("{}P", name)])
}

fn nand2_group(name: &str) -> Group {
    Group::of(&[&format!("{}NA", name), &format!("{}NB", name)], &[&format!("{}PA", name), &format!("{}PB", name)])
}

fn nand_group(name: &str, inputs: usize) -> Group {
    let letters = ["A", "B", "C", "D"];
    let n: Vec<String> = letters[..inputs].iter().map(|d| format!("{}N{}", name, d)).collect();
    let p: Vec<String> = letters[..inputs].iter().map(|d| format!("{}P{}", name, d)).collect();
    Group { n, p }
}

/// The gates of the control block in three bands from the bottom: the SAE
/// path, the mode decode, and the gate drivers with the CAP delay line. The
/// decode lies in the middle, so that its outputs reach both other bands
/// without crossing one; SAE_K and TRIP alone cross it. The detector ends
/// the decode band and the SAE latch and driver the lowest band, at the
/// right edge, where RBLR enters at the decode band's height and SAE leaves,
/// to keep both short.
pub fn bands() -> Vec<Vec<Group>> {
    let sae = vec![
        Group::of(&["GRENC", "GRENA", "GRENB"], &["GREPC", "GREPA", "GREPB"]),
        inverter_group("BRE"),
        inverter_group("ILK"),
        Group::of(&["MKE", "MKN"], &["MKP"]),
        Group::of(&["MLE", "MLS"], &["MLR"]),
        inverter_group("BSAE"),
        Group::of(&["MRD", "MKR", "MKQ"], &[]),
    ];
    let mut decode: Vec<Group> = ["SET", "RE", "WE", "ERASE"].iter().map(|i| inverter_group(&format!("IN{}", i))).collect();
    for name in ["DS", "DR", "DW", "DE"] {
        decode.push(nand_group(name, 4));
    }
    decode.extend([inverter_group("ISO"), inverter_group("IRO"), inverter_group("IDT")]);
    let mut drivers = vec![
        nand_group("GS", 3),
        inverter_group("ISG"),
        inverter_group("BSG"),
        inverter_group("BSGB"),
        inverter_group("IWO"),
        inverter_group("BWEB"),
        inverter_group("BWE"),
        inverter_group("BSL"),
        inverter_group("BPR"),
    ];
    drivers.extend((1..=DELAY_STAGES).map(|k| inverter_group(&format!("ID{}", k))));
    drivers.extend([nand2_group("GC"), inverter_group("BCAP")]);
    vec![sae, decode, drivers]
}

/// Draws nvctrl `height` tall with its buses, RBLR and supplies leaving the
/// right edge at `edges`, the heights of the neighbour it abuts.
pub fn layout(kit: &Kit, edges: Vec<Edge>, height: Nm) -> Result<Block, String> {
    let spec = logic::Spec {
        name: "nvctrl".to_string(),
        schematic: control_schematic(),
        bands: bands(),
        edges,
        pins: INPUTS.iter().map(|p| p.to_string()).collect(),
        height,
        finger_n: FINGER_N,
        finger_p: FINGER_P,
    };
    logic::draw(kit, &spec)
}

/// Sense sizes of the replica slice: those of the register's slices with the
/// smaller bitline capacitor.
pub fn replica_sizes(sizes: &SenseSizes) -> SenseSizes {
    SenseSizes { bitline_cap: REPLICA_CAP, ..*sizes }
}

pub const REPLICA_PORTS: [&str; 16] = [
    "D", "Q", "WE", "WE_B", "SG", "SG_B", "RE", "SL", "CG", "PRE_B", "SAE", "CAP", "SET", "RBL", "VDD", "VSS",
];

/// The replica: a slice with the smaller bitline capacitor and its RBL as a
/// port. Its D is tied high at the register, so a store programs cell B and
/// cell A, on RBL, stays erased.
pub fn replica_schematic(thin: MosSize, sizes: &SenseSizes) -> Subckt {
    let inner = slice::slice_schematic(thin, &replica_sizes(sizes));
    let mut sc = Subckt::new("nvreplica", &REPLICA_PORTS);
    for device in inner.devices {
        sc.add(device);
    }
    sc
}

/// Draws nvreplica: the slice `frame` with the replica's bitline capacitors,
/// and RBL's met3 jog in the adapter strip run on to the left edge, where it
/// is pinned for the control block's RBLR.
pub fn replica_layout(kit: &Kit, frame: &slice::Slice, thin: MosSize, sizes: &SenseSizes) -> Result<slice::Slice, String> {
    let schematic = replica_schematic(thin, sizes);
    let mut replica = slice::with_periphery(kit, frame, &replica_sizes(sizes), "nvreplica", schematic)?;
    let jog = replica
        .adapter
        .iter()
        .find(|(layer, net, _)| *layer == Layer::Met3 && net == "RBL")
        .map(|s| s.2)
        .ok_or("nvreplica: RBL has no jog on met3")?;
    let run = Rect::new(0, jog.y0, jog.x0 + jog.height(), jog.y1);
    let old = slice::known(&trace(&replica.cell)?, 0);
    if let Some(reason) = slice::first_clash(kit, &vec![(Layer::Met3, "RBL".to_string(), run)], &old) {
        return Err(format!("nvreplica: RBL can't run to the left edge: {}", reason));
    }
    replica.cell.add(Layer::Met3, run);
    replica.cell.pin("RBL", Layer::Met3, Rect::new(0, jog.y0, jog.height(), jog.y1));
    slice::check(&replica.cell, &REPLICA_PORTS, replica.pitch, replica.height())?;
    Ok(replica)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(sc: &Subckt) -> Vec<String> {
        sc.devices.iter().map(|Device::Mos(m)| m.name.clone()).collect()
    }

    #[test]
    fn every_device_has_its_own_name() {
        for sc in [control_schematic(), replica_schematic(size(420, 500), &SenseSizes::default())] {
            let mut n = names(&sc);
            let count = n.len();
            n.sort();
            n.dedup();
            assert_eq!(n.len(), count, "{}", sc.name);
        }
    }

    #[test]
    fn every_pmos_is_long_enough_for_idle() {
        for Device::Mos(m) in &control_schematic().devices {
            if m.model == MosModel::Pfet1v8 {
                assert!(m.l >= 500, "{} is {} nm long", m.name, m.l);
            }
        }
    }

    #[test]
    fn every_port_is_used() {
        let sc = control_schematic();
        for port in CONTROL_PORTS {
            let used = sc
                .devices
                .iter()
                .any(|Device::Mos(m)| [&m.drain, &m.gate, &m.source, &m.body].iter().any(|n| n.as_str() == port));
            assert!(used, "{} is not used", port);
        }
    }

    #[test]
    fn replica_differs_from_a_slice_only_in_its_capacitor() {
        let thin = size(420, 500);
        let sizes = SenseSizes::default();
        let replica = replica_schematic(thin, &sizes);
        let slice = slice::slice_schematic(thin, &sizes);
        assert_eq!(replica.devices.len(), slice.devices.len());
        for (Device::Mos(r), Device::Mos(s)) in replica.devices.iter().zip(&slice.devices) {
            if r.name == "MCA" || r.name == "MCB" {
                assert_eq!((r.w, r.l, r.fingers), (420, 150, 1));
            } else {
                assert_eq!(r, s);
            }
        }
    }
}
