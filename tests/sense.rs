// ------------------------------------------------------------------------------
// sense.rs : tests of the periphery cell nvsense
// ------------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::sync::OnceLock;

use libcage::cells::sense::{
    edge_space, least_pitch, nvsense, nvsense_x2, Crossing, Sense, CENTRED, CROSSING, MIRRORED, SHARED,
};
use libcage::cells::slice::{sense_schematic, SenseSizes, SENSE_PORTS};
use libcage::geom::{Nm, Rect};
use libcage::layout::connect::{trace, whole};
use libcage::kit::{self, Kit, Layer};

const TRIAL: Crossing = Crossing { pitch: 15_840, bitline: 1_000, data: 3_000 };
const OTHER: Crossing = Crossing { pitch: 15_840, bitline: 1_200, data: 3_400 };

fn sky130a() -> Kit {
    kit::by_name("sky130A").unwrap()
}

fn sense() -> &'static Sense {
    static SENSE: OnceLock<Sense> = OnceLock::new();
    SENSE.get_or_init(|| nvsense(&sky130a(), &SenseSizes::default(), &TRIAL).expect("nvsense"))
}

fn mirror(r: &Rect, pitch: Nm) -> Rect {
    Rect::new(pitch - r.x1, r.y0, pitch - r.x0, r.y1)
}

/// Rectangles of one net on the routing layers, as a set.
fn metal(sense: &Sense, net: &str) -> BTreeSet<(Layer, [Nm; 4])> {
    sense
        .wires
        .iter()
        .filter(|(_, n, _)| n == net)
        .map(|(l, _, r)| (*l, [r.x0, r.y0, r.x1, r.y1]))
        .collect()
}

fn mirrored_metal(sense: &Sense, net: &str, pitch: Nm) -> BTreeSet<(Layer, [Nm; 4])> {
    metal(sense, net)
        .into_iter()
        .map(|(l, [x0, y0, x1, y1])| {
            let r = mirror(&Rect::new(x0, y0, x1, y1), pitch);
            (l, [r.x0, r.y0, r.x1, r.y1])
        })
        .collect()
}

#[test]
fn outline_grid_and_schematic() {
    let s = sense();
    assert_eq!(s.cell.name, "nvsense");
    assert_eq!(s.cell.extent(), Some(Rect::new(0, 0, TRIAL.pitch, s.height)));
    assert!(s.cell.off_grid().is_none(), "{:?} off the grid", s.cell.off_grid());
    assert_eq!(s.schematic.to_spice("t"), sense_schematic(&SenseSizes::default()).to_spice("t"));
    assert_eq!(s.schematic.devices.len(), 36);
}

#[test]
fn every_port_is_pinned_on_metal() {
    let s = sense();
    for port in SENSE_PORTS {
        let pins: Vec<_> = s.cell.pins.iter().filter(|p| p.net == port).collect();
        assert!(!pins.is_empty(), "no pin for {}", port);
        for pin in pins {
            assert!(matches!(pin.layer, Layer::Met1 | Layer::Met2 | Layer::Met3), "{} on {}", port, pin.layer);
            assert!(s.cell.on(pin.layer).any(|r| r.contains(&pin.rect)), "{} pin off its metal", port);
        }
    }
    assert!(s.cell.pins.iter().all(|p| SENSE_PORTS.contains(&p.net.as_str())));
}

#[test]
fn buses_reach_both_side_edges() {
    let s = sense();
    for net in SHARED {
        let across = s.cell.pins.iter().filter(|p| p.net == net && p.rect.x0 == 0 && p.rect.x1 == TRIAL.pitch);
        assert!(across.count() >= 1, "{} does not run edge to edge", net);
    }
    let layer_of = |net: &str| s.cell.pins.iter().find(|p| p.net == net).unwrap().layer;
    for net in ["PRE_B", "SAE", "CAP", "SET"] {
        assert_eq!(layer_of(net), Layer::Met3, "{}", net);
    }
    for net in ["VDD", "VSS"] {
        assert_eq!(layer_of(net), Layer::Met1, "{}", net);
    }
}

#[test]
fn nothing_else_within_half_a_space_of_a_side_edge() {
    let kit = sky130a();
    let s = sense();
    let buses: Vec<(Layer, Rect)> = s
        .cell
        .pins
        .iter()
        .filter(|p| SHARED.contains(&p.net.as_str()) && p.rect.x0 == 0 && p.rect.x1 == TRIAL.pitch)
        .map(|p| (p.layer, p.rect))
        .collect();
    let mut checked = 0;
    for shape in &s.cell.shapes {
        if buses.iter().any(|(l, r)| *l == shape.layer && r.contains(&shape.rect)) {
            continue;
        }
        let keep = edge_space(&kit, shape.layer);
        assert!(
            shape.rect.x0 >= keep && shape.rect.x1 <= TRIAL.pitch - keep,
            "{} at {} within {} nm of a side edge",
            shape.layer,
            shape.rect,
            keep
        );
        checked += 1;
    }
    assert!(checked > 1000);
    assert_eq!(edge_space(&kit, Layer::Nwell), 635);
    assert_eq!(edge_space(&kit, Layer::Diff), 135);
    assert_eq!(edge_space(&kit, Layer::Met3), 150);
}

#[test]
fn crossing_pins_at_their_offsets() {
    let kit = sky130a();
    let other = nvsense(&kit, &SenseSizes::default(), &OTHER).expect("nvsense at other offsets");
    for (s, crossing) in [(sense(), TRIAL), (&other, OTHER)] {
        let centre = crossing.pitch / 2;
        let at = |net: &str, top: bool| {
            s.cell
                .pins
                .iter()
                .find(|p| p.net == net && p.layer == Layer::Met2 && if top { p.rect.y1 == s.height } else { p.rect.y0 == 0 })
                .map(|p| p.rect.centre().x)
        };
        assert_eq!(at("RBL", true), Some(centre - crossing.bitline));
        assert_eq!(at("RBL_B", true), Some(centre + crossing.bitline));
        assert_eq!(at("D", true), Some(centre - crossing.data));
        assert_eq!(at("D_B", true), Some(centre + crossing.data));
        assert_eq!(at("D", false), Some(centre - crossing.data));
        assert!(at("Q", false).is_some());
        for net in CROSSING {
            assert!(at(net, false).is_none() || net == "D", "{} reaches the bottom edge", net);
        }
        assert!(at("Q", true).is_none());

        // D crosses the whole cell on met2 at its offset
        let x = centre - crossing.data;
        let mut spans: Vec<(Nm, Nm)> = s
            .wires
            .iter()
            .filter(|(l, n, r)| *l == Layer::Met2 && n == "D" && r.x0 <= x - 70 && r.x1 >= x + 70)
            .map(|(_, _, r)| (r.y0, r.y1))
            .collect();
        spans.sort();
        let reach = spans.iter().fold(0, |top, &(y0, y1)| if y0 <= top { top.max(y1) } else { top });
        assert_eq!(reach, s.height, "the D line stops at {} nm", reach);
    }
}

#[test]
fn sense_amplifier_devices_are_mirrored() {
    let s = sense();
    let gates = |name: &str| -> BTreeSet<[Nm; 4]> {
        s.gates.iter().filter(|(n, _)| n == name).map(|(_, r)| [r.x0, r.y0, r.x1, r.y1]).collect()
    };
    let mirrored = |name: &str| -> BTreeSet<[Nm; 4]> {
        gates(name)
            .into_iter()
            .map(|[x0, y0, x1, y1]| {
                let r = mirror(&Rect::new(x0, y0, x1, y1), TRIAL.pitch);
                [r.x0, r.y0, r.x1, r.y1]
            })
            .collect()
    };
    for (a, b) in MIRRORED {
        assert!(!gates(a).is_empty(), "{} not drawn", a);
        assert_eq!(mirrored(a), gates(b), "{} and {}", a, b);
    }
    for name in CENTRED {
        assert!(!gates(name).is_empty(), "{} not drawn", name);
        assert_eq!(mirrored(name), gates(name), "{}", name);
    }
    assert_eq!(gates("MT").len(), 2, "the tail in two fingers about the centre");
}

#[test]
fn sense_amplifier_front_end_is_mirrored() {
    let s = sense();
    let vss = s.cell.pins.iter().find(|p| p.net == "VSS").unwrap().rect.centre().y;
    for layer in [Layer::Nwell, Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Li1, Layer::Mcon, Layer::Nsdm, Layer::Psdm, Layer::Npc] {
        let upper: BTreeSet<[Nm; 4]> = s.cell.on(layer).filter(|r| r.y0 >= vss).map(|r| [r.x0, r.y0, r.x1, r.y1]).collect();
        let flipped: BTreeSet<[Nm; 4]> = upper
            .iter()
            .map(|&[x0, y0, x1, y1]| {
                let r = mirror(&Rect::new(x0, y0, x1, y1), TRIAL.pitch);
                [r.x0, r.y0, r.x1, r.y1]
            })
            .collect();
        assert!(!upper.is_empty(), "{}", layer);
        assert_eq!(upper, flipped, "{} above the VSS rail", layer);
    }
}

#[test]
fn sense_nets_have_mirrored_routing() {
    let s = sense();
    for (a, b) in [("RBL", "RBL_B"), ("SX", "SY")] {
        assert!(!metal(s, a).is_empty(), "{}", a);
        assert_eq!(mirrored_metal(s, a, TRIAL.pitch), metal(s, b), "{} and {}", a, b);
    }

    // OUTA and OUTB differ only where they cross over at the centre
    let centre = TRIAL.pitch / 2;
    let (a, b) = (mirrored_metal(s, "OUTA", TRIAL.pitch), metal(s, "OUTB"));
    let odd: Vec<_> = a.symmetric_difference(&b).collect();
    assert!(!odd.is_empty());
    let reach = odd.iter().map(|(_, [x0, _, x1, _])| (x0 - centre).abs().max((x1 - centre).abs())).max().unwrap();
    assert!(reach < 1_500, "OUTA and OUTB differ {} nm from the centre", reach);
    assert!(odd.iter().all(|(l, _)| matches!(l, Layer::Met1 | Layer::Met2)));
}

#[test]
fn refuses_a_pitch_too_narrow() {
    let kit = sky130a();
    let sizes = SenseSizes::default();
    let least = least_pitch(&kit, &sizes, TRIAL.bitline, TRIAL.data, TRIAL.pitch).expect("the trial pitch fits");
    assert!(least <= TRIAL.pitch);
    assert!(nvsense(&kit, &sizes, &Crossing { pitch: least, ..TRIAL }).is_ok());
    let narrow = nvsense(&kit, &sizes, &Crossing { pitch: least - 10, ..TRIAL });
    assert!(narrow.is_err(), "{} nm drew", least - 10);
    let err = nvsense(&kit, &sizes, &Crossing { pitch: 12_000, ..TRIAL }).unwrap_err();
    assert!(err.contains("pitch"), "{}", err);
    assert!(least_pitch(&kit, &sizes, TRIAL.bitline, TRIAL.data, 12_000).is_err());
}

#[test]
fn refuses_garbled_crossings() {
    let kit = sky130a();
    let sizes = SenseSizes::default();
    for crossing in [
        Crossing { pitch: 15_845, ..TRIAL },
        Crossing { pitch: 0, ..TRIAL },
        Crossing { bitline: 0, ..TRIAL },
        Crossing { bitline: 3_000, data: 3_000, ..TRIAL },
        Crossing { bitline: 3_000, data: 1_000, ..TRIAL },
        Crossing { data: 7_920, ..TRIAL },
        Crossing { data: 2_000, ..TRIAL },
    ] {
        assert!(nvsense(&kit, &sizes, &crossing).is_err(), "{:?} drew", crossing);
    }
}

#[test]
fn two_copies_abut_at_the_pitch() {
    let s = sense();
    let two = nvsense_x2(s, &TRIAL);
    assert_eq!(two.cell.name, "nvsense_x2");
    assert_eq!(two.cell.extent(), Some(Rect::new(0, 0, 2 * TRIAL.pitch, s.height)));
    assert_eq!(two.schematic.devices.len(), 72);
    let ports: Vec<&str> = two.schematic.ports.iter().map(|p| p.as_str()).collect();
    for port in ["RBL", "RBL_1", "RBL_B_1", "D_1", "D_B_1", "Q_1", "PRE_B", "SAE", "CAP", "SET", "VDD", "VSS"] {
        assert!(ports.contains(&port), "{} not a port", port);
    }
    assert_eq!(ports.len(), 16);
    assert!(!ports.contains(&"SAE_1"));

    // Every bus of the first copy meets the same bus of the second at x = P
    for net in SHARED {
        let pins: Vec<Rect> = two.cell.pins.iter().filter(|p| p.net == net).map(|p| p.rect).collect();
        let left = pins.iter().filter(|r| r.x1 == TRIAL.pitch).count();
        let right = pins.iter().filter(|r| r.x0 == TRIAL.pitch).count();
        assert!(left >= 1 && left == right, "{}", net);
    }
    assert!(two.cell.labels.iter().any(|l| l.net == "OUTA_1"));
    assert!(two.cell.labels.iter().all(|l| !SHARED.contains(&l.net.as_str()) || !l.net.ends_with("_1")));
}

#[test]
fn bitline_capacitors_hang_on_their_bitlines() {
    let s = sense();
    let traced = trace(&s.cell).expect("no short");
    for (device, net) in [("MCA", "RBL"), ("MCB", "RBL_B")] {
        let gates: Vec<Rect> = s.gates.iter().filter(|(n, _)| n == device).map(|(_, r)| *r).collect();
        assert_eq!(gates.len(), 2, "{} in two fingers", device);
        for gate in &gates {
            assert_eq!((gate.width(), gate.height()), (1_000, 2_000), "{} finger", device);
        }
        let line = traced.find(net).unwrap();
        for gate in &gates {
            assert!(
                traced.of(line).any(|(l, r)| *l == Layer::Poly && r.contains(gate)),
                "the gate of {} is not on {}",
                device,
                net
            );
        }
    }
    assert!(whole(&s.cell, &traced, "VSS"), "the VSS rails are not joined on metal");
    assert!(whole(&s.cell, &traced, "VDD"), "the VDD rails are not joined on metal");
}

#[test]
fn refuses_a_capacitor_past_the_centre_line() {
    let kit = sky130a();
    let sizes = SenseSizes::default();
    assert!(nvsense(&kit, &sizes, &Crossing { bitline: 925, ..TRIAL }).is_ok());
    let err = nvsense(&kit, &sizes, &Crossing { bitline: 920, ..TRIAL }).unwrap_err();
    assert!(err.contains("bitline capacitor"), "{}", err);
}
