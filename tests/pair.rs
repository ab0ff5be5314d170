// ------------------------------------------------------------------------------
// pair.rs : tests of the complementary FiCC cell
// ------------------------------------------------------------------------------

use std::sync::OnceLock;

use libcage::cells::pair::{nvpair, PORTS};
use libcage::circuit::{Device, MosModel};
use libcage::device::MosSize;
use libcage::ficc::{design, Built, GENERATOR};
use libcage::kit::{self, Kit, Layer};

const THIN: MosSize = MosSize { w: 420, l: 500, fingers: 1 };

fn sky130a() -> Kit {
    kit::by_name("sky130A").unwrap()
}

fn pair() -> &'static Built {
    static PAIR: OnceLock<Built> = OnceLock::new();
    PAIR.get_or_init(|| {
        let kit = sky130a();
        let ficc = design::for_target(&kit, 30.0).expect("30 fF design").ficc;
        nvpair(&kit, &ficc, THIN).expect("nvpair")
    })
}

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
