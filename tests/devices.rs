// ------------------------------------------------------------------------------
// devices.rs : tests of the drawn transistors and their test cells
// ------------------------------------------------------------------------------


use libcage::cells::devices::{test_cells, MODELS};
use libcage::circuit::{Device, MosModel};
use libcage::device::{flavour, mosfet, transistor, transmission_gate, MosSize};
use libcage::ficc::{FG_SIZE, GENERATOR};
use libcage::geom::Nm;
use libcage::kit::{self, Kit, Layer};

fn sky130a() -> Kit {
    kit::by_name("sky130A").unwrap()
}

/// The pair's thin devices at the length that `libcage size` chooses.
const PAIR_THIN: MosSize = MosSize { w: 420, l: 500, fingers: 1 };

fn size(w: Nm, l: Nm, fingers: u32) -> MosSize {
    MosSize { w, l, fingers }
}

#[test]
fn test_cells_are_named_and_on_grid() {
    let kit = sky130a();
    let cells = test_cells(&kit, PAIR_THIN, FG_SIZE).unwrap();
    let names: Vec<&str> = cells.iter().map(|c| c.cell.name.as_str()).collect();
    assert_eq!(
        names,
        [
            "dev_nfet_01v8_a",
            "dev_nfet_01v8_b",
            "dev_pfet_01v8_a",
            "dev_pfet_01v8_b",
            "dev_pfet_01v8_hvt_a",
            "dev_pfet_01v8_hvt_b",
            "dev_nfet_g5v0d10v5_a",
            "dev_nfet_g5v0d10v5_b",
            "dev_tgate_a",
            "dev_tgate_b",
            "dev_nfet_01v8_c",
            "dev_pfet_01v8_c",
            "dev_nfet_g5v0d10v5_c",
            "dev_tgate_c",
        ]
    );
    for c in &cells {
        assert!(c.cell.off_grid().is_none(), "{}: {:?} off the grid", c.cell.name, c.cell.off_grid());
        assert!(c.cell.pins.iter().all(|p| p.rect.on_grid() && p.layer == Layer::Met1));
        assert_eq!(c.schematic.name, c.cell.name);
        let mut nets: Vec<&str> = c.cell.pins.iter().map(|p| p.net.as_str()).collect();
        let mut ports: Vec<&str> = c.schematic.ports.iter().map(|p| p.as_str()).collect();
        nets.sort();
        ports.sort();
        assert_eq!(nets, ports, "{}", c.cell.name);
    }
}

#[test]
fn device_counts() {
    let kit = sky130a();
    for c in test_cells(&kit, PAIR_THIN, FG_SIZE).unwrap() {
        let expected = if c.cell.name.starts_with("dev_tgate") { 2 } else { 1 };
        assert_eq!(c.schematic.devices.len(), expected, "{}", c.cell.name);
    }
    for model in MODELS {
        let l = flavour(model, kit.rules).l_min;
        let m = mosfet(&kit, model, size(1000, l, 3)).unwrap();
        assert_eq!((m.gate_pads.len(), m.sources.len(), m.drains.len()), (3, 2, 2));
        let p_type = matches!(model, MosModel::Pfet1v8 | MosModel::Pfet1v8Hvt);
        assert_eq!(m.cell.on(Layer::Nwell).count(), p_type as usize);
        assert_eq!(m.cell.on(Layer::Hvtp).count(), (model == MosModel::Pfet1v8Hvt) as usize);
        assert_eq!(m.cell.on(Layer::Hvntm).count(), (model == MosModel::Nfet5v) as usize);
    }
}

#[test]
fn spice_widths_are_totals() {
    let kit = sky130a();
    let cells = test_cells(&kit, PAIR_THIN, FG_SIZE).unwrap();
    let b = cells.iter().find(|c| c.cell.name == "dev_pfet_01v8_b").unwrap();
    let Device::Mos(m) = &b.schematic.devices[0];
    assert_eq!((m.w, m.fingers), (1000, 2));
    assert!(b.schematic.to_spice(GENERATOR).contains("sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2"));
}

#[test]
fn pair_sizes_have_test_cells() {
    let kit = sky130a();
    let cells = test_cells(&kit, PAIR_THIN, FG_SIZE).unwrap();
    let spice = |name: &str| cells.iter().find(|c| c.cell.name == name).unwrap().schematic.to_spice(GENERATOR);
    assert!(spice("dev_nfet_01v8_c").contains("sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1"));
    assert!(spice("dev_pfet_01v8_c").contains("sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1"));
    assert!(spice("dev_nfet_g5v0d10v5_c").contains("sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1"));
    let tgate = spice("dev_tgate_c");
    assert!(tgate.contains("sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1"));
    assert!(tgate.contains("sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1"));
}

#[test]
fn sizes_below_the_minimum_are_refused() {
    let kit = sky130a();
    for model in MODELS {
        let f = flavour(model, kit.rules);
        assert!(transistor(&kit, model, size(f.w_min, f.l_min, 1)).is_ok(), "{:?}", model);
        let narrow = size(f.w_min - 10, f.l_min, 1);
        let short = size(f.w_min, f.l_min - 10, 1);
        let none = size(f.w_min, f.l_min, 0);
        for refused in [narrow, short, none] {
            assert!(mosfet(&kit, model, refused).is_err(), "{:?} {:?}", model, refused);
            assert!(transistor(&kit, model, refused).is_err(), "{:?} {:?}", model, refused);
        }
    }
    let least = size(420, 150, 1);
    assert!(transmission_gate(&kit, size(420, 150, 0), least).is_err());
    assert!(transmission_gate(&kit, least, size(420, 140, 1)).is_err());
}

#[test]
fn terminals_lie_on_met1_and_the_well_holds_the_tap() {
    let kit = sky130a();
    for fingers in 1..=4 {
        let t = transistor(&kit, MosModel::Pfet1v8, size(650, 150, fingers)).unwrap();
        for r in t.terminals(0, 0) {
            assert!(t.cell.on(Layer::Met1).any(|m| m.contains(&r)));
        }
        let well = t.cell.on(Layer::Nwell).copied().reduce(|a, b| a.union(&b)).unwrap();
        assert!(well.contains(&t.tap.grow(180)) && well.contains(&t.device.diff.grow(180)));
    }
}
