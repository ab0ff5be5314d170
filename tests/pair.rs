// ------------------------------------------------------------------------------
// pair.rs : tests of the complementary FiCC cell
// ------------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::sync::OnceLock;

use libcage::cells::pair::{array, layout, mirror_net, nvpair, Floor, Pair, PORTS, SHARED};
use libcage::circuit::{Device, MosModel};
use libcage::device::MosSize;
use libcage::ficc::{design, Built, GENERATOR};
use libcage::geom::{bbox, Nm, Rect};
use libcage::kit::{self, Kit, Layer};
use libcage::layout::lef::abstract_of;
use libcage::layout::Cell;
use lef21::{LefDecimal, LefGeometry, LefPoint, LefShape};

const THIN: MosSize = MosSize { w: 420, l: 500, fingers: 1 };

fn sky130a() -> Kit {
    kit::by_name("sky130A").unwrap()
}

fn drawn() -> &'static Pair {
    static PAIR: OnceLock<Pair> = OnceLock::new();
    PAIR.get_or_init(|| {
        let kit = sky130a();
        let ficc = design::for_target(&kit, 30.0).expect("30 fF design").ficc;
        layout(&kit, &ficc, THIN).expect("nvpair")
    })
}

fn pair() -> &'static Built {
    &drawn().built
}

fn floor() -> Floor {
    drawn().floor
}

/// Half the space of a layer to anything of another cell, the wide-metal
/// space on metal and the largest diffusion space on diffusion.
fn half_space(kit: &Kit, layer: Layer) -> Nm {
    let r = kit.rules;
    let space = match layer {
        Layer::Nwell => 1270,
        Layer::Diff | Layer::Tap => r.ndiff_ptap_space_mv.value,
        Layer::Poly => r.poly_space.value,
        Layer::Licon => r.licon_space.value,
        Layer::Li1 => r.li_space.value,
        Layer::Mcon => r.mcon_space.value,
        Layer::Met1 => r.met1_wide_space.value,
        Layer::Via1 => r.via1_space.value,
        Layer::Met2 => r.met2_wide_space.value,
        Layer::Via2 => r.via2_space.value,
        Layer::Met3 => r.met3_wide_space.value,
        Layer::Nsdm | Layer::Psdm | Layer::Lvtn | Layer::Hvtp => r.implant_space.value,
        Layer::Hvi => r.hvi_space.value,
        Layer::Hvntm => r.hvntm_space.value,
        Layer::Npc => 270,
        Layer::Boundary => 0,
    };
    space / 2
}

/// Shapes of one layer joined by touching, as groups of indices.
fn groups(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut Vec<usize>, mut k: usize) -> usize {
        while group[k] != k {
            group[k] = group[group[k]];
            k = group[k];
        }
        k
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if rects[i].touches(&rects[j]) {
                let (a, b) = (root(&mut group, i), root(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut out: Vec<Vec<usize>> = Vec::new();
    let mut index = std::collections::BTreeMap::new();
    for k in 0..rects.len() {
        let r = root(&mut group, k);
        let slot = *index.entry(r).or_insert_with(|| {
            out.push(Vec::new());
            out.len() - 1
        });
        out[slot].push(k);
    }
    out
}

/// Every shape that comes within half its layer's space of one of the lines
/// x = `lines`, and whether the metal it is joined to on its layer runs from
/// x = `from` to x = `to`.
fn near(kit: &Kit, cell: &Cell, lines: &[Nm], from: Nm, to: Nm) -> Vec<(Layer, Rect, bool)> {
    let mut out = Vec::new();
    for layer in Layer::ALL {
        let rects: Vec<Rect> = cell.on(layer).copied().collect();
        let margin = half_space(kit, layer);
        for members in groups(&rects) {
            let span = bbox(members.iter().map(|k| &rects[*k])).expect("a group");
            let bus = span.x0 <= from && span.x1 >= to;
            for k in members {
                let r = rects[k];
                if lines.iter().any(|x| r.x0 < x + margin && r.x1 > x - margin) {
                    out.push((layer, r, bus));
                }
            }
        }
    }
    out
}

/// The shapes near a side edge of one pair that are no bus.
fn strays(kit: &Kit, cell: &Cell, pitch: Nm) -> Vec<String> {
    near(kit, cell, &[0, pitch], 0, pitch)
        .iter()
        .filter(|(layer, _, bus)| !bus || !layer.is_conductor())
        .map(|(layer, r, _)| format!("{} {}", layer, r))
        .collect()
}

fn mirror(r: &Rect, pitch: Nm) -> Rect {
    Rect::new(pitch - r.x1, r.y0, pitch - r.x0, r.y1)
}

/// Shapes, pins and labels whose mirror image about the centre line, with
/// side A's nets named as side B's and back, is not in the cell.
fn asymmetric(cell: &Cell, pitch: Nm) -> Vec<String> {
    let key = |layer: Layer, r: &Rect| (layer, r.x0, r.y0, r.x1, r.y1);
    let shapes: BTreeSet<_> = cell.shapes.iter().map(|s| key(s.layer, &s.rect)).collect();
    let pins: BTreeSet<_> = cell.pins.iter().map(|p| (p.net.clone(), key(p.layer, &p.rect))).collect();
    let labels: BTreeSet<_> = cell.labels.iter().map(|l| (l.net.clone(), l.layer, l.at.x, l.at.y)).collect();
    let mut out = Vec::new();
    for s in &cell.shapes {
        if !shapes.contains(&key(s.layer, &mirror(&s.rect, pitch))) {
            out.push(format!("{} {}", s.layer, s.rect));
        }
    }
    for p in &cell.pins {
        if !pins.contains(&(mirror_net(&p.net).to_string(), key(p.layer, &mirror(&p.rect, pitch)))) {
            out.push(format!("pin {} {}", p.net, p.rect));
        }
    }
    for l in &cell.labels {
        if !labels.contains(&(mirror_net(&l.net).to_string(), l.layer, pitch - l.at.x, l.at.y)) {
            out.push(format!("label {}", l.net));
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Cell and schematic
// ------------------------------------------------------------------------------

#[test]
fn on_grid() {
    let cell = &pair().cell;
    assert_eq!(cell.name, "nvpair");
    assert!(cell.off_grid().is_none(), "{:?} off the grid", cell.off_grid());
    assert!(cell.pins.iter().all(|p| p.rect.on_grid()));
}

#[test]
fn devices_and_ports() {
    let sc = &pair().schematic;
    assert_eq!(sc.name, "nvpair");
    assert_eq!(sc.ports, PORTS);
    assert_eq!(
        PORTS.join(" "),
        "D D_B WE WE_B SG SG_B RE SL CG RBL RBL_B DA DB SA SB VDD VSS"
    );
    let models: Vec<MosModel> = sc.devices.iter().map(|Device::Mos(m)| m.model).collect();
    let count = |wanted: &[MosModel]| models.iter().filter(|m| wanted.contains(m)).count();
    assert_eq!(models.len(), 12);
    assert_eq!(count(&[MosModel::Nfet5v]), 2);
    assert_eq!(count(&[MosModel::Nfet1v8, MosModel::Pfet1v8]), 10);
    assert!(sc.to_spice(GENERATOR).contains(".subckt nvpair D D_B WE WE_B SG SG_B RE SL CG"));
}

#[test]
fn every_port_has_a_pin() {
    let built = pair();
    for port in PORTS {
        let pin = built.cell.pins.iter().find(|p| p.net == port);
        let pin = pin.unwrap_or_else(|| panic!("no pin for {}", port));
        assert!(built.cell.on(pin.layer).any(|r| r.contains(&pin.rect)), "{} pin off its metal", port);
    }
}

#[test]
fn floating_gates_are_labelled_not_ports() {
    let built = pair();
    for fg in ["FGA", "FGB"] {
        let label = built.cell.labels.iter().find(|l| l.net == fg).expect("FG label");
        assert_eq!(label.layer, Layer::Met2);
        assert!(built.cell.on(Layer::Met2).any(|r| r.contains_point(label.at)));
        assert!(!built.cell.pins.iter().any(|p| p.net == fg));
        assert!(!built.schematic.ports.iter().any(|p| p == fg));
    }
}

#[test]
fn every_device_has_its_own_tap() {
    let cell = &pair().cell;
    let taps: Vec<&Rect> = cell.on(Layer::Tap).collect();
    assert_eq!(taps.len(), 12);
    let diffs: Vec<&Rect> = cell.on(Layer::Diff).collect();
    assert_eq!(diffs.len(), 12);
    for d in diffs {
        assert!(taps.iter().any(|t| t.x0 <= d.x1 && d.x0 <= t.x1), "no tap in line with {}", d);
    }
}

// ------------------------------------------------------------------------------
// Floor plan
// ------------------------------------------------------------------------------

#[test]
fn cell_spans_its_pitch() {
    let f = floor();
    let extent = pair().cell.extent().expect("shapes");
    assert_eq!(extent, Rect::new(0, f.bottom, f.pitch, f.top));
    assert_eq!(f.pitch % 10, 0, "centre line off the grid");
    assert!(f.bitline > 0 && f.data > 0 && f.bitline != f.data);
    assert!(f.bitline < f.centre() && f.data < f.centre());
    assert!((f.area_um2() - pair().cell.area_um2()).abs() < 1e-9);
}

#[test]
fn longer_devices_widen_the_pitch() {
    let kit = sky130a();
    let ficc = design::for_target(&kit, 30.0).expect("30 fF design").ficc;
    let long = MosSize { l: 1000, ..THIN };
    let wide = layout(&kit, &ficc, long).expect("nvpair at L 1 um");
    assert!(wide.floor.pitch > floor().pitch);
    assert_eq!(asymmetric(&wide.built.cell, wide.floor.pitch), Vec::<String>::new());
    assert_eq!(strays(&kit, &wide.built.cell, wide.floor.pitch), Vec::<String>::new());
    assert_eq!(nvpair(&kit, &ficc, THIN).unwrap().cell.shapes, pair().cell.shapes);
}

#[test]
fn side_b_mirrors_side_a() {
    let cell = &pair().cell;
    let pitch = floor().pitch;
    assert_eq!(asymmetric(cell, pitch), Vec::<String>::new());
    let centre = floor().centre();
    for layer in [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Hvi] {
        let left = cell.on(layer).filter(|r| r.x1 <= centre).count();
        let right = cell.on(layer).filter(|r| r.x0 >= centre).count();
        assert!(left > 0 && left == right, "{} {} left, {} right", layer, left, right);
    }
    let fga = cell.labels.iter().find(|l| l.net == "FGA").unwrap().at;
    let fgb = cell.labels.iter().find(|l| l.net == "FGB").unwrap().at;
    assert!(fga.x < centre && fgb.x == pitch - fga.x && fgb.y == fga.y);
}

#[test]
fn moved_shape_breaks_the_mirror() {
    let pitch = floor().pitch;
    let mut cell = pair().cell.clone();
    let k = cell.shapes.iter().position(|s| s.layer == Layer::Met2 && s.rect.x1 < floor().centre()).unwrap();
    cell.shapes[k].rect = cell.shapes[k].rect.shift(5, 0);
    assert!(!asymmetric(&cell, pitch).is_empty());
    let mut cell = pair().cell.clone();
    let k = cell.pins.iter().position(|p| p.net == "RBL").unwrap();
    cell.pins[k].net = "RBL_B".into();
    assert!(!asymmetric(&cell, pitch).is_empty());
}

#[test]
fn shared_nets_reach_both_edges() {
    let cell = &pair().cell;
    let pitch = floor().pitch;
    for net in SHARED {
        let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == net).collect();
        assert_eq!(pins.len(), 1, "{}", net);
        let pin = pins[0].rect;
        assert_eq!((pin.x0, pin.x1), (0, pitch), "{} pin", net);
        let metal = cell.on(pins[0].layer).find(|r| r.contains(&pin));
        assert!(metal.is_some_and(|r| r.x0 == 0 && r.x1 == pitch), "{} metal", net);
    }
    let roof = cell.on(Layer::Met3).find(|r| r.x0 == 0 && r.x1 == pitch && r.y1 == floor().top);
    assert!(roof.is_some_and(|r| r.height() > 7000), "CG roof");
}

#[test]
fn only_buses_come_near_a_side_edge() {
    let kit = sky130a();
    let pitch = floor().pitch;
    assert_eq!(strays(&kit, &pair().cell, pitch), Vec::<String>::new());
    let near = near(&kit, &pair().cell, &[0, pitch], 0, pitch);
    for layer in [Layer::Met1, Layer::Met2, Layer::Met3] {
        assert!(near.iter().any(|(l, _, _)| *l == layer), "no bus on {}", layer);
    }
    for pin in pair().cell.pins.iter().filter(|p| !SHARED.contains(&p.net.as_str())) {
        let margin = half_space(&kit, pin.layer);
        assert!(pin.rect.x0 >= margin && pin.rect.x1 <= pitch - margin, "{} pin", pin.net);
    }
}

#[test]
fn stray_shape_at_an_edge_is_found() {
    let kit = sky130a();
    let pitch = floor().pitch;
    let mut cell = pair().cell.clone();
    cell.add(Layer::Met2, Rect::new(pitch - 60, 500, pitch, 800));
    cell.add(Layer::Diff, Rect::new(100, 500, 600, 800));
    assert_eq!(strays(&kit, &cell, pitch).len(), 2);
}

#[test]
fn bitlines_and_data_cross_the_bottom_edge() {
    let f = floor();
    let cell = &pair().cell;
    let c = f.centre();
    for (net, x) in [("RBL", c - f.bitline), ("RBL_B", c + f.bitline), ("D", c - f.data), ("D_B", c + f.data)] {
        assert_eq!(f.crossing(net), Some(x));
        let pin = cell.pins.iter().find(|p| p.net == net).expect("pin");
        assert_eq!(pin.layer, Layer::Met2, "{}", net);
        assert_eq!((pin.rect.centre().x, pin.rect.y0), (x, f.bottom), "{}", net);
        let run = cell.on(Layer::Met2).find(|r| r.contains(&pin.rect)).expect("met2 under the pin");
        assert!(run.width() < 300 && run.height() > 1000, "{} run {}", net, run);
    }
    assert_eq!(f.crossing("DA"), None);

    // Nothing else comes within half its layer's space of the bottom edge.
    let kit = sky130a();
    let near: Vec<String> = cell
        .shapes
        .iter()
        .filter(|s| s.rect.y0 < f.bottom + half_space(&kit, s.layer))
        .map(|s| format!("{} {}", s.layer, s.rect))
        .collect();
    assert_eq!(near.len(), 4, "{:?}", near);
    assert!(near.iter().all(|s| s.starts_with("met2")), "{:?}", near);
}

#[test]
fn abstract_blocks_the_whole_cell() {
    let m = abstract_of(&pair().cell).unwrap();
    let e = pair().cell.extent().unwrap();
    let um = |v: Nm| LefDecimal::new(v, 3);
    let whole = LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(e.x0), um(e.y0)), LefPoint::new(um(e.x1), um(e.y1))));
    let layers: Vec<&str> = m.obs.iter().map(|g| g.layer_name.as_str()).collect();
    assert_eq!(layers, ["li1", "met1", "met2", "met3"]);
    for g in &m.obs {
        assert_eq!(g.geometries, vec![whole.clone()], "{}", g.layer_name);
    }
}

// ------------------------------------------------------------------------------
// Abutment
// ------------------------------------------------------------------------------

#[test]
fn two_pairs_abut() {
    let x2 = array(drawn(), 2);
    let pitch = floor().pitch;
    assert_eq!(x2.cell.name, "nvpair_x2");
    assert_eq!(x2.cell.extent().unwrap(), Rect::new(0, floor().bottom, 2 * pitch, floor().top));
    assert_eq!(x2.schematic.devices.len(), 24);
    assert_eq!(x2.schematic.ports.len(), PORTS.len() + 8);
    for net in ["RBL1", "RBL_B1", "D1", "D_B1", "DA1", "DB1", "SA1", "SB1"] {
        assert!(x2.schematic.ports.iter().any(|p| p == net), "{}", net);
        assert_eq!(x2.cell.pins.iter().filter(|p| p.net == net).count(), 1, "{}", net);
    }
    for net in SHARED {
        assert_eq!(x2.cell.pins.iter().filter(|p| p.net == net).count(), 1, "{}", net);
    }
    let labels: Vec<&str> = x2.cell.labels.iter().map(|l| l.net.as_str()).collect();
    assert_eq!(labels, ["FGA", "FGB", "FGA1", "FGB1"]);
    let spice = x2.schematic.to_spice(GENERATOR);
    assert!(spice.contains("XMRA1 RBL1 RE DA1 VSS"), "{}", spice);

    // The first copy's side B meets the second copy's side A only through buses.
    let kit = sky130a();
    let joint = near(&kit, &x2.cell, &[pitch], 0, 2 * pitch);
    assert!(!joint.is_empty());
    for (layer, r, bus) in joint {
        assert!(bus && layer.is_conductor(), "{} {}", layer, r);
    }
}
