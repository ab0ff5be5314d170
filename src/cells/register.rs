// ------------------------------------------------------------------------------
// register.rs : nvreg8, the slices in a row with control and replica
// ------------------------------------------------------------------------------

use crate::circuit::{Device, Subckt};
use crate::device::MosSize;

use super::control;
use super::slice::{self, SenseSizes};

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
