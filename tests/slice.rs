// ------------------------------------------------------------------------------
// slice.rs : tests of the bit slice nvslice
// ------------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::sync::OnceLock;

use libcage::cells::slice::{array, bitline_wire_ff, is_shared, layout, periphery, slice_schematic, wire_terms, SenseSizes, Slice, SENSE_BITLINE, SLICE_PORTS};
use libcage::cells::{pair, sense};
use libcage::device::MosSize;
use libcage::ficc::check::check_gds;
use libcage::ficc::design;
use libcage::geom::{Nm, Rect};
use libcage::kit::{self, Kit, Layer};
use libcage::layout::connect::{trace, whole, Traced};
use libcage::layout::Cell;

const THIN: MosSize = MosSize { w: 420, l: 500, fingers: 1 };

fn sky130a() -> Kit {
    kit::by_name("sky130A").unwrap()
}

fn sizes() -> SenseSizes {
    SenseSizes { input: MosSize { w: 550, l: 500, fingers: 1 }, ..SenseSizes::default() }
}

fn drawn() -> &'static Slice {
    static SLICE: OnceLock<Slice> = OnceLock::new();
    SLICE.get_or_init(|| {
        let kit = sky130a();
        let ficc = design::for_target(&kit, 30.0).expect("30 fF design").ficc;
        layout(&kit, &ficc, THIN, &sizes()).expect("nvslice")
    })
}

fn traced() -> &'static Traced {
    static TRACED: OnceLock<Traced> = OnceLock::new();
    TRACED.get_or_init(|| trace(&drawn().cell).expect("no short"))
}

fn key(layer: Layer, r: &Rect) -> (Layer, [Nm; 4]) {
    (layer, [r.x0, r.y0, r.x1, r.y1])
}

/// Shapes within half their layer's space of a line x = `at` that are not on
/// a shared net's wiring.
fn strays(kit: &Kit, cell: &Cell, traced: &Traced, lines: &[Nm]) -> Vec<String> {
    let shared: BTreeSet<(Layer, [Nm; 4])> = traced
        .shapes
        .iter()
        .zip(&traced.net)
        .filter(|(_, n)| traced.name(**n).is_some_and(|name| is_shared(name.trim_end_matches(char::is_numeric))))
        .map(|((l, r), _)| key(*l, r))
        .collect();
    cell.shapes
        .iter()
        .filter(|s| {
            let margin = sense::edge_space(kit, s.layer);
            lines.iter().any(|x| s.rect.x0 < x + margin && s.rect.x1 > x - margin)
        })
        .filter(|s| !shared.contains(&key(s.layer, &s.rect)))
        .map(|s| format!("{} {}", s.layer, s.rect))
        .collect()
}

// ------------------------------------------------------------------------------
// Cell and schematic
// ------------------------------------------------------------------------------

#[test]
fn outline_grid_and_schematic() {
    let s = drawn();
    assert_eq!(s.cell.name, "nvslice");
    assert_eq!(s.pitch, s.floor.pitch, "the slice is the pair's pitch");
    assert_eq!(s.cell.extent(), Some(Rect::new(0, 0, s.pitch, s.height())));
    assert_eq!(s.height(), s.sense_height + s.adapter_height + s.pair_height);
    assert!(s.adapter_height >= 0);
    assert!(s.cell.off_grid().is_none(), "{:?} off the grid", s.cell.off_grid());
    assert_eq!(s.schematic.to_spice("t"), slice_schematic(THIN, &sizes()).to_spice("t"));
    assert_eq!(s.schematic.devices.len(), 48);
    assert!((s.area_um2() - s.cell.area_um2()).abs() < 1e-9);
}

#[test]
fn ports_are_pinned_on_metal_and_nothing_else_is() {
    let s = drawn();
    for port in SLICE_PORTS {
        let pins: Vec<_> = s.cell.pins.iter().filter(|p| p.net == port).collect();
        assert!(!pins.is_empty(), "no pin for {}", port);
        for pin in pins {
            assert!(matches!(pin.layer, Layer::Met1 | Layer::Met2 | Layer::Met3), "{} on {}", port, pin.layer);
            assert!(s.cell.on(pin.layer).any(|r| r.contains(&pin.rect)), "{} pin off its metal", port);
        }
    }
    let pinned: BTreeSet<&str> = s.cell.pins.iter().map(|p| p.net.as_str()).collect();
    assert_eq!(pinned, SLICE_PORTS.iter().copied().collect::<BTreeSet<_>>());
    for net in ["D", "Q"] {
        let pins: Vec<_> = s.cell.pins.iter().filter(|p| p.net == net).collect();
        assert_eq!(pins.len(), 1, "{}", net);
        assert_eq!((pins[0].layer, pins[0].rect.y0), (Layer::Met2, 0), "{} at the bottom edge", net);
    }
    for fg in ["FGA", "FGB"] {
        let label = s.cell.labels.iter().find(|l| l.net == fg).expect("FG label");
        assert_eq!(label.layer, Layer::Met2);
    }
}

#[test]
fn every_name_is_one_net() {
    let s = drawn();
    let t = traced();
    let names: BTreeSet<&str> = s.cell.pins.iter().map(|p| p.net.as_str()).chain(s.cell.labels.iter().map(|l| l.net.as_str())).collect();
    for name in ["RBL", "RBL_B", "D", "D_B", "VDD", "VSS", "FGA", "FGB"] {
        assert!(names.contains(name), "{}", name);
    }
    for name in names {
        assert!(whole(&s.cell, t, name), "{} lies on more than one net", name);
    }
    assert_ne!(t.find("VDD"), t.find("VSS"));
}

#[test]
fn crossings_of_both_parts() {
    let s = drawn();
    assert_eq!(s.crossing.pitch, s.pitch);
    assert_eq!(s.crossing.bitline, SENSE_BITLINE);
    assert!(s.crossing.data > s.crossing.bitline && s.crossing.data < s.pitch / 2);
    assert!(SENSE_BITLINE < s.floor.data);
}

// ------------------------------------------------------------------------------
// Equal bitlines and their wiring
// ------------------------------------------------------------------------------

#[test]
fn bitlines_are_mirror_images() {
    let s = drawn();
    let t = traced();
    let of = |name: &str| -> BTreeSet<(Layer, [Nm; 4])> {
        let net = t.find(name).unwrap();
        t.of(net).map(|(l, r)| key(*l, r)).collect()
    };
    let mirrored: BTreeSet<(Layer, [Nm; 4])> = of("RBL")
        .into_iter()
        .map(|(l, [x0, y0, x1, y1])| (l, [s.pitch - x1, y0, s.pitch - x0, y1]))
        .collect();
    assert!(mirrored.len() > 50);
    assert_eq!(mirrored, of("RBL_B"));
}

#[test]
fn bitline_wiring_is_predicted_for_both() {
    let kit = sky130a();
    let (rbl, rbl_b) = bitline_wire_ff(&kit, drawn()).unwrap();
    assert!(rbl > 1.0 && rbl < 20.0, "{} fF", rbl);
    assert!((rbl - rbl_b).abs() / rbl.min(rbl_b) < 0.02, "{} and {} fF", rbl, rbl_b);
    let terms = wire_terms(&kit, &drawn().cell, "RBL").unwrap();
    assert!(terms.sidewall > 0.0 && terms.plate > 0.0 && terms.fringe > 0.0);
    assert!((terms.total() - rbl).abs() < 1e-12);
    assert!(wire_terms(&kit, &drawn().cell, "NOSUCH").unwrap_err().contains("NOSUCH"));
}

// ------------------------------------------------------------------------------
// Abutment and cages
// ------------------------------------------------------------------------------

#[test]
fn only_shared_wiring_near_a_side_edge() {
    let kit = sky130a();
    let s = drawn();
    assert_eq!(strays(&kit, &s.cell, traced(), &[0, s.pitch]), Vec::<String>::new());
    let mut moved = s.cell.clone();
    moved.add(Layer::Met2, Rect::new(s.pitch - 60, 500, s.pitch, 800));
    moved.add(Layer::Diff, Rect::new(100, 500, 600, 800));
    let t = trace(&moved).unwrap();
    assert_eq!(strays(&kit, &moved, &t, &[0, s.pitch]).len(), 2);
}

#[test]
fn shared_nets_reach_both_edges() {
    let s = drawn();
    for net in pair::SHARED.iter().chain(sense::SHARED.iter()) {
        let across = s.cell.pins.iter().filter(|p| p.net == *net && p.rect.x0 == 0 && p.rect.x1 == s.pitch);
        assert!(across.count() >= 1, "{} does not run edge to edge", net);
    }
}

#[test]
fn two_slices_abut() {
    let kit = sky130a();
    let s = drawn();
    let (cell, schematic) = array(s, 2);
    assert_eq!(cell.name, "nvslice_x2");
    assert_eq!(cell.extent(), Some(Rect::new(0, 0, 2 * s.pitch, s.height())));
    assert_eq!(schematic.devices.len(), 96);
    let ports: Vec<&str> = schematic.ports.iter().map(|p| p.as_str()).collect();
    assert_eq!(ports.len(), SLICE_PORTS.len() + 2);
    assert!(ports.contains(&"D1") && ports.contains(&"Q1"));
    for net in ["D1", "Q1"] {
        assert_eq!(cell.pins.iter().filter(|p| p.net == net).count(), 1, "{}", net);
    }
    let labels: BTreeSet<&str> = cell.labels.iter().map(|l| l.net.as_str()).collect();
    for fg in ["FGA", "FGB", "FGA1", "FGB1", "RBL1", "RBL_B1"] {
        assert!(labels.contains(fg), "{}", fg);
    }
    let t = trace(&cell).expect("no short across the joint");
    assert_eq!(strays(&kit, &cell, &t, &[s.pitch]), Vec::<String>::new());
    for net in ["VDD", "VSS", "CG", "SAE", "RBL1", "D1"] {
        assert!(whole(&cell, &t, net), "{}", net);
    }
    assert_ne!(t.find("RBL"), t.find("RBL1"));
}

#[test]
fn cages_of_the_slice_and_two_slices_are_closed() {
    let kit = sky130a();
    let dir = std::env::temp_dir().join(format!("libcage_slice_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let (two, _) = array(drawn(), 2);
    for (cell, gates) in [(&drawn().cell, 2), (&two, 4)] {
        let path = dir.join(format!("{}.gds", cell.name));
        cell.write_gds(&kit, &path).unwrap();
        let reports = check_gds(&kit, &path, None).expect("closed cages");
        assert_eq!(reports.len(), gates, "{}", cell.name);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn periphery_refuses_a_narrow_pitch() {
    let kit = sky130a();
    let err = periphery(&kit, &sizes(), 12_000).unwrap_err();
    assert!(err.contains("no data offset"), "{}", err);
    let (sense, crossing) = periphery(&kit, &sizes(), drawn().pitch).unwrap();
    assert_eq!(sense.height, drawn().sense_height);
    assert_eq!(crossing, drawn().crossing);
}
