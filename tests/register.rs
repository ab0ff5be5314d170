// ------------------------------------------------------------------------------
// register.rs : tests of nvctrl, nvreplica and the register top nvreg8
// ------------------------------------------------------------------------------

use std::sync::OnceLock;

use libcage::cells::control::{self, control_schematic, replica_layout, INPUTS, REPLICA_PORTS};
use libcage::cells::logic::{self, Block, Edge, Group, Spec};
use libcage::cells::register::{self, control_edges, register_schematic, Register, BUSES};
use libcage::cells::slice::{self, SenseSizes, Slice};
use libcage::circuit::Device;
use libcage::device::MosSize;
use libcage::ficc::check::is_fg_name;
use libcage::ficc::design;
use libcage::geom::{Nm, Point, Rect};
use libcage::kit::{self, Kit, Layer};
use libcage::layout::connect::{trace, whole, Traced};

const THIN: MosSize = MosSize { w: 420, l: 500, fingers: 1 };
const BITS: usize = 8;

fn sky130a() -> Kit {
    kit::by_name("sky130A").unwrap()
}

fn sizes() -> SenseSizes {
    SenseSizes { input: MosSize { w: 550, l: 500, fingers: 1 }, ..SenseSizes::default() }
}

struct Drawn {
    slice: Slice,
    replica: Slice,
    edges: Vec<Edge>,
    control: Block,
    register: Register,
}

fn drawn() -> &'static Drawn {
    static DRAWN: OnceLock<Drawn> = OnceLock::new();
    DRAWN.get_or_init(|| {
        let kit = sky130a();
        let ficc = design::for_target(&kit, 30.0).expect("30 fF design").ficc;
        let slice = slice::layout(&kit, &ficc, THIN, &sizes()).expect("nvslice");
        let replica = replica_layout(&kit, &slice, THIN, &sizes()).expect("nvreplica");
        let edges = control_edges(&replica.cell).expect("edges");
        let control = control::layout(&kit, edges.clone(), slice.height()).expect("nvctrl");
        let schematic = register_schematic("nvreg8", BITS, THIN, &sizes());
        let register = register::layout(&kit, "nvreg8", &control, &replica, &slice, BITS, schematic).expect("nvreg8");
        Drawn { slice, replica, edges, control, register }
    })
}

fn traced() -> &'static Traced {
    static TRACED: OnceLock<Traced> = OnceLock::new();
    TRACED.get_or_init(|| trace(&drawn().register.cell).expect("no short"))
}

/// The traced net of the shape of `layer` under a point of the register.
fn net_at(layer: Layer, at: Point) -> Option<usize> {
    let t = traced();
    t.shapes.iter().position(|(l, r)| *l == layer && r.contains_point(at)).map(|k| t.net[k])
}

const METALS: [Layer; 3] = [Layer::Met1, Layer::Met2, Layer::Met3];

// ------------------------------------------------------------------------------
// Register top
// ------------------------------------------------------------------------------

#[test]
fn every_port_is_pinned_on_metal_in_the_top_cell() {
    let d = drawn();
    let cell = &d.register.cell;
    assert_eq!(cell.extent(), Some(Rect::new(0, 0, d.register.width, d.register.height)));
    for port in register::ports(BITS) {
        let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == port).collect();
        assert!(!pins.is_empty(), "{} has no pin", port);
        for p in &pins {
            assert!(METALS.contains(&p.layer), "{} pinned on {}", port, p.layer);
        }
        assert!(whole(cell, traced(), &port), "{} lies on no drawn metal or on two nets", port);
    }
    let start = d.control.width;
    for i in 0..BITS {
        let x0 = start + (i as Nm + 1) * d.slice.pitch;
        for port in [format!("D{}", i), format!("Q{}", i)] {
            let p = cell.pins.iter().find(|p| p.net == port).unwrap();
            assert_eq!((p.layer, p.rect.y0), (Layer::Met2, 0), "{} at the bottom edge", port);
            assert!(p.rect.x0 >= x0 && p.rect.x1 <= x0 + d.slice.pitch, "{} in slice {}", port, i);
        }
    }
    for port in INPUTS {
        let p = cell.pins.iter().find(|p| p.net == port).unwrap();
        assert!(p.rect.x1 <= d.control.width, "{} in the control block", port);
    }
    assert_eq!(d.register.schematic.ports, register::ports(BITS));
}

#[test]
fn every_floating_gate_is_labelled_on_met2() {
    let cell = &drawn().register.cell;
    let mut names: Vec<String> = (0..BITS).flat_map(|i| [format!("FGA{}", i), format!("FGB{}", i)]).collect();
    names.extend(["FGAR".to_string(), "FGBR".to_string()]);
    for name in &names {
        assert!(is_fg_name(name), "{} is no FG name", name);
        assert!(cell.labels.iter().any(|l| l.net == *name && l.layer == Layer::Met2), "no met2 label {}", name);
        assert!(whole(cell, traced(), name), "{} on two nets", name);
    }
    let fg: Vec<&str> = cell.labels.iter().filter(|l| is_fg_name(&l.net)).map(|l| l.net.as_str()).collect();
    assert!(fg.iter().all(|n| names.iter().any(|m| m == n)), "an FG label of no gate: {:?}", fg);
    assert!(!cell.labels.iter().any(|l| l.net == "FGA" || l.net == "FGB"), "a slice's FG label kept its own name");
}

#[test]
fn no_two_devices_share_a_name() {
    let sc = &drawn().register.schematic;
    let mut names: Vec<&str> = sc.devices.iter().map(|Device::Mos(m)| m.name.as_str()).collect();
    let count = names.len();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), count);
    assert_eq!(count, control_schematic().devices.len() + (BITS + 1) * drawn().slice.schematic.devices.len());
}

#[test]
fn buses_run_from_the_control_block_to_the_last_slice() {
    let d = drawn();
    let end = d.register.width;
    for (port, net) in BUSES {
        let pin = d.slice.cell.pins.iter().find(|p| p.net == port && p.layer == Layer::Met3).unwrap();
        let y = pin.rect.centre().y;
        let inside = net_at(Layer::Met3, Point::new(d.control.width - 10, y));
        let last = net_at(Layer::Met3, Point::new(end - 10, y));
        assert!(inside.is_some() && inside == last, "{} does not reach the last slice", net);
        assert_eq!(traced().name(inside.unwrap()), Some(net));
    }
    // The replica's bitline is the control block's RBLR
    let rbl = d.replica.cell.pins.iter().find(|p| p.net == "RBL").unwrap();
    let at_control = net_at(Layer::Met3, Point::new(d.control.width - 10, rbl.rect.centre().y));
    assert_eq!(at_control.and_then(|n| traced().name(n)), Some("RBLR"));
    assert!(whole(&d.register.cell, traced(), "RBLR"));
}

#[test]
fn the_replica_data_input_is_tied_to_vdd() {
    let d = drawn();
    let pin = d.replica.cell.pins.iter().find(|p| p.net == "D").unwrap();
    let at = Point::new(d.control.width + pin.rect.centre().x, pin.rect.centre().y);
    assert_eq!(net_at(Layer::Met2, at).and_then(|n| traced().name(n)), Some("VDD"));
}

// ------------------------------------------------------------------------------
// Control block
// ------------------------------------------------------------------------------

#[test]
fn control_buses_meet_the_slice_buses_at_its_right_edge() {
    let d = drawn();
    let c = &d.control;
    assert!(c.height <= d.slice.height());
    let on_edge = |layer: Layer, y0: Nm, y1: Nm| c.cell.shapes.iter().any(|s| s.layer == layer && s.rect.x1 == c.width && s.rect.y0 == y0 && s.rect.y1 == y1);
    for (port, net) in BUSES {
        let pin = d.slice.cell.pins.iter().find(|p| p.net == port && p.layer == Layer::Met3 && p.rect.x0 == 0).unwrap();
        assert!(on_edge(Layer::Met3, pin.rect.y0, pin.rect.y1), "{} leaves nvctrl off the slice's {} bus", net, port);
        let out = c.cell.pins.iter().find(|p| p.net == net).unwrap_or_else(|| panic!("no pin {}", net));
        assert_eq!((out.layer, out.rect.x1, out.rect.y0, out.rect.y1), (Layer::Met3, c.width, pin.rect.y0, pin.rect.y1));
    }
    for rail in d.slice.cell.pins.iter().filter(|p| (p.net == "VDD" || p.net == "VSS") && p.layer == Layer::Met1) {
        assert!(on_edge(Layer::Met1, rail.rect.y0, rail.rect.y1), "no {} rail at {}", rail.net, rail.rect);
    }
    let rbl = d.replica.cell.pins.iter().find(|p| p.net == "RBL").unwrap();
    assert!(on_edge(Layer::Met3, rbl.rect.y0, rbl.rect.y1), "RBLR leaves off the replica's RBL");
}

#[test]
fn control_keeps_its_right_edge_but_for_the_edges() {
    let kit = sky130a();
    let d = drawn();
    let c = &d.control;
    let edges: Vec<(Layer, Nm, Nm)> = d.edges.iter().map(|e| (e.layer, e.y0, e.y1)).collect();
    for s in &c.cell.shapes {
        if s.rect.x1 > c.width - logic::right_keep(&kit, s.layer) {
            assert!(edges.contains(&(s.layer, s.rect.y0, s.rect.y1)), "{} at {} near the right edge", s.layer, s.rect);
        }
    }
    for port in INPUTS.iter().chain(["RBLR", "VDD", "VSS"].iter()) {
        assert!(c.cell.pins.iter().any(|p| p.net == *port && METALS.contains(&p.layer)), "no metal pin {}", port);
    }
}

/// A spec of the control block with its bands and edges changed.
fn spec(height: Nm) -> Spec {
    Spec {
        name: "nvctrl".into(),
        schematic: control_schematic(),
        bands: control::bands(),
        edges: drawn().edges.clone(),
        pins: INPUTS.iter().map(|p| p.to_string()).collect(),
        height,
        finger_n: 1_000,
        finger_p: 2_000,
    }
}

#[test]
fn refused_where_the_control_block_can_not_be_placed() {
    let kit = sky130a();
    let err = control::layout(&kit, drawn().edges.clone(), 15_000).unwrap_err();
    assert!(err.contains("over the height"), "{}", err);

    let mut s = spec(drawn().slice.height());
    s.bands[0].push(Group::of(&["NOSUCH"], &[]));
    assert!(logic::draw(&kit, &s).unwrap_err().contains("no device NOSUCH"));

    let mut s = spec(drawn().slice.height());
    s.bands[2].push(Group::of(&["IDTN"], &[]));
    assert!(logic::draw(&kit, &s).unwrap_err().contains("placed twice"));

    let mut s = spec(drawn().slice.height());
    s.bands[1].retain(|g| g.n != ["IDTN"]);
    assert!(logic::draw(&kit, &s).unwrap_err().contains("IDTN is in no band"));

    let mut s = spec(drawn().slice.height());
    s.bands[1].push(Group::of(&["MLR"], &[]));
    assert!(logic::draw(&kit, &s).unwrap_err().contains("can't be drawn in that row"));

    let mut s = spec(drawn().slice.height());
    s.edges.push(Edge { net: "SAE".into(), layer: Layer::Met2, y0: 2_000, y1: 2_140 });
    assert!(logic::draw(&kit, &s).unwrap_err().contains("neither a met3 bus nor a met1 supply"));
}

#[test]
fn control_height_just_past_its_least() {
    // The least height with one track a channel draws or fails in routing,
    // never in the stack; 5 nm under it the stack is refused.
    let kit = sky130a();
    let err = logic::draw(&kit, &spec(15_000)).unwrap_err();
    let least: f64 = err.split("need ").nth(1).and_then(|t| t.split(' ').next()).and_then(|v| v.parse().ok()).expect("the least height in the refusal");
    let least = (least * 1e3).round() as Nm;
    let under = logic::draw(&kit, &spec(least - 5)).unwrap_err();
    assert!(under.contains("over the height"), "{}", under);
    if let Err(e) = logic::draw(&kit, &spec(least)) {
        assert!(!e.contains("over the height"), "{}", e);
    }
}

// ------------------------------------------------------------------------------
// Replica
// ------------------------------------------------------------------------------

#[test]
fn replica_abuts_like_a_slice() {
    let d = drawn();
    let r = &d.replica;
    assert_eq!(r.cell.name, "nvreplica");
    assert_eq!((r.pitch, r.height()), (d.slice.pitch, d.slice.height()));
    assert_eq!(r.schematic.ports, REPLICA_PORTS.to_vec());
    for p in d.slice.cell.pins.iter().filter(|p| slice::is_shared(&p.net)) {
        assert!(r.cell.pins.contains(p), "the replica moved its {} pin at {}", p.net, p.rect);
    }
    let caps: Vec<_> = r.schematic.devices.iter().map(|Device::Mos(m)| m).filter(|m| m.name == "MCA" || m.name == "MCB").collect();
    assert!(caps.iter().all(|m| (m.w, m.l, m.fingers) == (420, 150, 1)));
}

#[test]
fn replica_bitline_pin_is_the_only_new_shape_at_its_left_edge() {
    let d = drawn();
    let r = &d.replica;
    let rbl = r.cell.pins.iter().find(|p| p.net == "RBL").expect("RBL pin");
    assert_eq!((rbl.layer, rbl.rect.x0), (Layer::Met3, 0));
    let at_edge = |cell: &libcage::layout::Cell| -> Vec<(Layer, Rect)> {
        let mut v: Vec<(Layer, Rect)> = cell.shapes.iter().filter(|s| s.rect.x0 == 0).map(|s| (s.layer, s.rect)).collect();
        v.sort_by_key(|(l, r)| (*l, r.y0, r.y1, r.x1));
        v
    };
    let (slice, replica) = (at_edge(&d.slice.cell), at_edge(&r.cell));
    let new: Vec<&(Layer, Rect)> = replica.iter().filter(|s| !slice.contains(s)).collect();
    assert_eq!(new.len(), 1, "{:?}", new);
    assert_eq!((new[0].1.y0, new[0].1.y1), (rbl.rect.y0, rbl.rect.y1));
    for (_, bus) in BUSES.iter().map(|(p, _)| (p, d.slice.cell.pins.iter().find(|q| q.net == *p && q.layer == Layer::Met3).unwrap())) {
        assert!(bus.rect.y1 + 300 <= rbl.rect.y0 || rbl.rect.y1 + 300 <= bus.rect.y0, "RBL at a bus's height");
    }
}
