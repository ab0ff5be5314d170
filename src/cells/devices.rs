// ------------------------------------------------------------------------------
// devices.rs : test cells of the drawn transistors
// ------------------------------------------------------------------------------

use crate::circuit::{Device, MosModel, Subckt};
use crate::device::{flavour, mos_device, short_name, transistor, transmission_gate, MosSize};
use crate::geom::{Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::layout::Cell;

/// A drawn test cell and its schematic.
#[derive(Clone, Debug)]
pub struct TestCell {
    pub cell: Cell,
    pub schematic: Subckt,
}

pub const MODELS: [MosModel; 4] = [MosModel::Nfet1v8, MosModel::Pfet1v8, MosModel::Pfet1v8Hvt, MosModel::Nfet5v];

const TRANSISTOR_PORTS: [&str; 4] = ["D", "G", "S", "B"];
const TGATE_PORTS: [&str; 6] = ["A", "B", "EN", "EN_B", "VDD", "VSS"];
const SUFFIXES: [&str; 2] = ["a", "b"];

const fn size(w: Nm, l: Nm, fingers: u32) -> MosSize {
    MosSize { w, l, fingers }
}

/// Transmission gate sizes (nfet, pfet) of cells a and b.
pub const TGATE_SIZES: [(MosSize, MosSize); 2] = [
    (size(420, 150, 1), size(420, 150, 1)),
    (size(1000, 150, 2), size(1000, 150, 4)),
];

/// Single-transistor sizes of cells a and b: the model's minimum in one
/// finger, and a larger one in two.
pub fn transistor_sizes(kit: &Kit, model: MosModel) -> [MosSize; 2] {
    let f = flavour(model, kit.rules);
    [size(f.w_min, f.l_min, 1), size(1000, 500, 2)]
}

/// A copy of a drawn cell under a new name, its terminals labelled on met1.
fn labelled(cell: &Cell, name: &str, pins: &[(&str, Rect)]) -> Cell {
    let mut out = Cell {
        name: name.to_string(),
        ..cell.clone()
    };
    for (net, rect) in pins {
        out.pin(net, Layer::Met1, *rect);
    }
    out
}

fn transistor_cell(kit: &Kit, model: MosModel, size: MosSize, name: String) -> Result<TestCell, String> {
    let t = transistor(kit, model, size)?;
    let pins: Vec<_> = TRANSISTOR_PORTS.into_iter().zip(t.terminals(0, 0)).collect();
    let mut schematic = Subckt::new(&name, &TRANSISTOR_PORTS);
    schematic.add(Device::Mos(mos_device("M1", model, size, TRANSISTOR_PORTS)));
    Ok(TestCell {
        cell: labelled(&t.cell, &name, &pins),
        schematic,
    })
}

fn tgate_cell(kit: &Kit, n_size: MosSize, p_size: MosSize, name: String) -> Result<TestCell, String> {
    let tg = transmission_gate(kit, n_size, p_size)?;
    let places = [tg.a, tg.b, tg.en, tg.en_b, tg.vdd, tg.vss];
    let pins: Vec<_> = TGATE_PORTS.into_iter().zip(places).collect();
    let mut schematic = Subckt::new(&name, &TGATE_PORTS);
    schematic.add(Device::Mos(mos_device("MN", MosModel::Nfet1v8, n_size, ["B", "EN", "A", "VSS"])));
    schematic.add(Device::Mos(mos_device("MP", MosModel::Pfet1v8, p_size, ["B", "EN_B", "A", "VDD"])));
    Ok(TestCell {
        cell: labelled(&tg.cell, &name, &pins),
        schematic,
    })
}

/// One cell of each transistor at each size, then the transmission gates,
/// named dev_MODEL_a, dev_MODEL_b, dev_tgate_a and dev_tgate_b. The c cells
/// hold the pair's own sizes: its thin NMOS, PMOS and transmission gate, and
/// the FG device.
pub fn test_cells(kit: &Kit, thin: MosSize, fg: MosSize) -> Result<Vec<TestCell>, String> {
    let mut out = Vec::new();
    for model in MODELS {
        for (size, suffix) in transistor_sizes(kit, model).into_iter().zip(SUFFIXES) {
            out.push(transistor_cell(kit, model, size, format!("dev_{}_{}", short_name(model), suffix))?);
        }
    }
    for ((n_size, p_size), suffix) in TGATE_SIZES.into_iter().zip(SUFFIXES) {
        out.push(tgate_cell(kit, n_size, p_size, format!("dev_tgate_{}", suffix))?);
    }

    // Pair sizes
    for (model, size) in [(MosModel::Nfet1v8, thin), (MosModel::Pfet1v8, thin), (MosModel::Nfet5v, fg)] {
        out.push(transistor_cell(kit, model, size, format!("dev_{}_c", short_name(model)))?);
    }
    out.push(tgate_cell(kit, thin, thin, "dev_tgate_c".to_string())?);
    Ok(out)
}
