// ------------------------------------------------------------------------------
// register.rs : nvreg8, the slices in a row with control and replica
// ------------------------------------------------------------------------------

use std::collections::BTreeSet;

use crate::circuit::{Device, Subckt};
use crate::device::MosSize;
use crate::geom::{to_um, Nm, Point, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::connect::{trace, whole};
use crate::layout::Cell;

use super::control;
use super::logic::{Block, Edge};
use super::slice::{self, SenseSizes, Slice};

/// Buses that the control block drives into every slice, by slice port.
pub const BUSES: [(&str, &str); 9] = [
    ("WE", "WE_L"),
    ("WE_B", "WE_B"),
    ("SG", "SG"),
    ("SG_B", "SG_B"),
    ("RE", "RE_L"),
    ("PRE_B", "PRE_B"),
    ("SAE", "SAE"),
    ("CAP", "CAP"),
    ("SET", "SET_L"),
];

/// Nets shared by every slice under their own names.
pub const SHARED: [&str; 4] = ["SL", "CG", "VDD", "VSS"];

/// Ports of an n-bit register: D0.. and Q0.. form D[n-1:0] and Q[n-1:0].
pub fn ports(bits: usize) -> Vec<String> {
    let mut out: Vec<String> = (0..bits).map(|i| format!("D{}", i)).collect();
    out.extend((0..bits).map(|i| format!("Q{}", i)));
    for p in ["SET", "RE", "WE", "ERASE", "CG", "SL", "VDD", "VSS"] {
        out.push(p.to_string());
    }
    out
}

/// The register-level name of a slice net: buses and shared nets by the
/// register's name, D and Q by the bit, every inner net with the bit's suffix.
pub fn slice_net(net: &str, suffix: &str, d: &str, q: &str) -> String {
    if let Some((_, bus)) = BUSES.iter().find(|(port, _)| *port == net) {
        return bus.to_string();
    }
    if SHARED.contains(&net) {
        return net.to_string();
    }
    match net {
        "D" => d.to_string(),
        "Q" => q.to_string(),
        _ => format!("{}{}", net, suffix),
    }
}

fn renamed(sc: &Subckt, prefix: &str, net: impl Fn(&str) -> String) -> Vec<Device> {
    sc.devices
        .iter()
        .map(|Device::Mos(m)| {
            let mut m = m.clone();
            m.name = format!("{}{}", m.name, prefix);
            for n in [&mut m.drain, &mut m.gate, &mut m.source] {
                *n = net(n);
            }
            m.body = net(&m.body);
            Device::Mos(m)
        })
        .collect()
}

/// The register, flat: the control block under its own net names, the replica
/// with suffix R (its D on VDD, its RBL the control's RBLR), and slice i with
/// suffix i.
pub fn register_schematic(name: &str, bits: usize, thin: MosSize, sizes: &SenseSizes) -> Subckt {
    let ports = ports(bits);
    let refs: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    let mut sc = Subckt::new(name, &refs);

    // Control block: its outputs are the bus names, its inputs the ports
    for d in renamed(&control::control_schematic(), "", |n| n.to_string()) {
        sc.add(d);
    }

    // Replica
    let replica = control::replica_schematic(thin, sizes);
    for d in renamed(&replica, "R", |n| match n {
        "RBL" => "RBLR".to_string(),
        _ => slice_net(n, "R", "VDD", "QR"),
    }) {
        sc.add(d);
    }

    // Slices
    let bit = slice::slice_schematic(thin, sizes);
    for i in 0..bits {
        let suffix = i.to_string();
        let (d, q) = (format!("D{}", i), format!("Q{}", i));
        for dev in renamed(&bit, &suffix, |n| slice_net(n, &suffix, &d, &q)) {
            sc.add(dev);
        }
    }
    sc
}

// ------------------------------------------------------------------------------
// Layout
// ------------------------------------------------------------------------------

/// Where the control block's outputs, RBLR and supplies leave its right
/// edge: the heights of the buses, the RBL pin and the rails at the left
/// edge of the replica, which it abuts.
pub fn control_edges(replica: &Cell) -> Result<Vec<Edge>, String> {
    let at_left = |net: &'static str, layer: Layer| {
        replica.pins.iter().filter(move |p| p.net == net && p.layer == layer && p.rect.x0 == 0)
    };
    let mut out = Vec::new();
    for (port, bus) in BUSES.iter().copied().chain([("RBL", "RBLR")]) {
        let pin = at_left(port, Layer::Met3)
            .next()
            .ok_or_else(|| format!("{}: no {} on met3 at the left edge", replica.name, port))?;
        out.push(Edge { net: bus.to_string(), layer: Layer::Met3, y0: pin.rect.y0, y1: pin.rect.y1 });
    }
    for net in ["VDD", "VSS"] {
        let rails: Vec<Edge> = at_left(net, Layer::Met1).map(|p| Edge { net: net.to_string(), layer: Layer::Met1, y0: p.rect.y0, y1: p.rect.y1 }).collect();
        if rails.is_empty() {
            return Err(format!("{}: no {} rail at the left edge", replica.name, net));
        }
        out.extend(rails);
    }
    Ok(out)
}

/// A drawn register and its schematic.
#[derive(Clone, Debug)]
pub struct Register {
    pub cell: Cell,
    pub schematic: Subckt,
    pub width: Nm,
    pub height: Nm,
}

impl Register {
    pub fn area_um2(&self) -> f64 {
        to_um(self.width) * to_um(self.height)
    }
}

/// The register's name of a replica net: its RBL is RBLR, its D is tied to
/// VDD, and every other net is named as a slice's with suffix R.
fn replica_net(net: &str) -> String {
    match net {
        "RBL" => "RBLR".to_string(),
        _ => slice_net(net, "R", "VDD", "QR"),
    }
}

/// Draws the register, flat: the control block at the left, the replica,
/// then the slices, all abutted so that the buses, rails and cages join.
/// The replica's D is tied to the VDD rail it crosses by a via1, and its RBL
/// meets the control block's RBLR at their common edge. Every port is pinned
/// on metal: D and Q at the slices' bottom pins, SET, RE, WE and ERASE on
/// the control block's tracks, and CG, SL, VDD and VSS along the row on a bus
/// or rail of the slices. Every other net is labelled by its register name.
pub fn layout(kit: &Kit, name: &str, control: &Block, replica: &Slice, bit: &Slice, bits: usize, schematic: Subckt) -> Result<Register, String> {
    let pitch = bit.pitch;
    let height = bit.height();
    if replica.pitch != pitch || replica.height() != height {
        return Err(format!("{}: the replica is not of the slice's outline", name));
    }
    if control.height > height {
        return Err(format!("{}: the control block is {:.3} um tall, over the slice's {:.3} um", name, to_um(control.height), to_um(height)));
    }
    let start = control.width;
    let width = start + (bits as Nm + 1) * pitch;
    let mut cell = Cell::new(name);

    // Control block
    for s in &control.cell.shapes {
        cell.add(s.layer, s.rect);
    }
    for p in &control.cell.pins {
        if control::INPUTS.contains(&p.net.as_str()) {
            cell.pin(&p.net, p.layer, p.rect);
        } else {
            cell.label(&p.net, p.layer, p.rect.centre());
        }
    }
    for l in &control.cell.labels {
        cell.label(&l.net, l.layer, l.at);
    }

    // Replica and slices
    let mut place = |part: &Slice, dx: Nm, rename: &dyn Fn(&str) -> String, pinned: &dyn Fn(&str) -> bool| {
        for s in &part.cell.shapes {
            cell.add(s.layer, s.rect.shift(dx, 0));
        }
        for p in &part.cell.pins {
            let net = rename(&p.net);
            if pinned(&p.net) {
                cell.pin(&net, p.layer, p.rect.shift(dx, 0));
            } else {
                cell.label(&net, p.layer, Point::new(p.rect.centre().x + dx, p.rect.centre().y));
            }
        }
        for l in &part.cell.labels {
            cell.label(&rename(&l.net), l.layer, Point::new(l.at.x + dx, l.at.y));
        }
    };
    place(replica, start, &replica_net, &|_| false);
    for i in 0..bits {
        let suffix = i.to_string();
        let (d, q) = (format!("D{}", i), format!("Q{}", i));
        place(bit, start + (i as Nm + 1) * pitch, &|n| slice_net(n, &suffix, &d, &q), &|n| n == "D" || n == "Q");
    }

    // Replica's D on the lowest VDD rail
    let d_pin = replica.cell.pins.iter().find(|p| p.net == "D").ok_or("the replica has no D pin")?;
    let rail = replica
        .cell
        .pins
        .iter()
        .filter(|p| p.net == "VDD" && p.layer == Layer::Met1)
        .min_by_key(|p| p.rect.y0)
        .ok_or("the replica has no VDD rail")?;
    let (x, y) = (d_pin.rect.centre().x, rail.rect.centre().y);
    let tie = via1_tie(kit, x, y);
    let mut tied = replica.cell.clone();
    for p in tied.pins.iter_mut().filter(|p| p.net == "D") {
        p.net = "VDD".to_string();
    }
    for l in tied.labels.iter_mut().filter(|l| l.net == "D") {
        l.net = "VDD".to_string();
    }
    let old = slice::known(&trace(&tied)?, 0);
    if let Some(reason) = slice::first_clash(kit, &tie.iter().map(|(l, r)| (*l, "VDD".to_string(), *r)).collect(), &old) {
        return Err(format!("{}: the replica's D can't be tied to VDD at ({:.3}, {:.3}) um: {}", name, to_um(x), to_um(y), reason));
    }
    for (layer, rect) in tie {
        cell.add(layer, rect.shift(start, 0));
    }

    // Ports along the row
    let row = |p: &crate::layout::Pin| Rect::new(start, p.rect.y0, width, p.rect.y1);
    for net in SHARED {
        let layer = if net == "VDD" || net == "VSS" { Layer::Met1 } else { Layer::Met3 };
        let pin = bit.cell.pins.iter().filter(|p| p.net == net && p.layer == layer).min_by_key(|p| p.rect.y0).ok_or_else(|| format!("the slice has no {} pin on {}", net, layer))?;
        cell.pin(net, layer, row(pin));
    }

    // Own checks
    if cell.extent() != Some(Rect::new(0, 0, width, height)) {
        return Err(format!("{}: the extent {:?} is not its outline", name, cell.extent()));
    }
    for port in &schematic.ports {
        if !cell.pins.iter().any(|p| p.net == *port) {
            return Err(format!("{}: no pin for {}", name, port));
        }
    }
    let traced = trace(&cell)?;
    let names: BTreeSet<&str> = cell.pins.iter().map(|p| p.net.as_str()).chain(cell.labels.iter().map(|l| l.net.as_str())).collect();
    for n in names {
        if !whole(&cell, &traced, n) {
            return Err(format!("{}: the pins and labels of {} lie on more than one net", name, n));
        }
    }
    Ok(Register { cell, schematic, width, height })
}

/// A via1 with its met1 and met2 covers at (x, y).
fn via1_tie(kit: &Kit, x: Nm, y: Nm) -> [(Layer, Rect); 3] {
    let r = kit.rules;
    let cut = r.via1_size.value;
    let m1 = Rect::centred(x, y, cut + 2 * r.met1_via1_enclosure_end.value, cut + 2 * r.met1_via1_enclosure.value);
    let m2 = Rect::centred(x, y, cut + 2 * r.met2_via1_enclosure.value, cut + 2 * r.met2_via1_enclosure_end.value);
    [(Layer::Via1, Rect::centred(x, y, cut, cut)), (Layer::Met1, m1), (Layer::Met2, m2)]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nets(sc: &Subckt) -> Vec<String> {
        let mut out: Vec<String> = sc
            .devices
            .iter()
            .flat_map(|Device::Mos(m)| [m.drain.clone(), m.gate.clone(), m.source.clone(), m.body.clone()])
            .collect();
        out.sort();
        out.dedup();
        out
    }

    #[test]
    fn holds_control_replica_and_slices() {
        let thin = MosSize { w: 420, l: 500, fingers: 1 };
        let sizes = SenseSizes::default();
        let sc = register_schematic("nvreg8", 8, thin, &sizes);
        let slice = slice::slice_schematic(thin, &sizes).devices.len();
        let control = control::control_schematic().devices.len();
        assert_eq!(sc.devices.len(), control + 9 * slice);
        let mut names: Vec<String> = sc.devices.iter().map(|Device::Mos(m)| m.name.clone()).collect();
        names.sort();
        let count = names.len();
        names.dedup();
        assert_eq!(names.len(), count, "two devices share a name");
        let n = nets(&sc);
        for must in ["D0", "D7", "Q0", "Q7", "FGA0", "FGB7", "FGAR", "RBLR", "RBL3", "RBL_B3", "SAE", "PRE_B", "RE_L"] {
            assert!(n.iter().any(|x| x == must), "{} missing", must);
        }
        // CG reaches the floating gates through the FiCC, which only the layout holds.
        for port in ports(8).into_iter().filter(|p| p != "CG") {
            assert!(n.iter().any(|x| *x == port), "port {} is not used", port);
        }

    }

    #[test]
    fn slice_nets_by_kind() {
        assert_eq!(slice_net("RE", "3", "D3", "Q3"), "RE_L");
        assert_eq!(slice_net("SET", "3", "D3", "Q3"), "SET_L");
        assert_eq!(slice_net("CG", "3", "D3", "Q3"), "CG");
        assert_eq!(slice_net("D", "3", "D3", "Q3"), "D3");
        assert_eq!(slice_net("RBL_B", "3", "D3", "Q3"), "RBL_B3");
    }
}
