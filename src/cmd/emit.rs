// ------------------------------------------------------------------------------
// cmd/emit.rs : libcage emit, views of a sized design
// ------------------------------------------------------------------------------

use std::path::Path;

use super::cap;
use super::flags;
use crate::cells::{devices, pair, sense, slice};
use crate::device::MosSize;
use crate::geom::um;
use crate::ficc::GENERATOR;
use crate::kit::{self, Kit};
use crate::layout::Cell;
use crate::size::{self, facts::Facts};

/// W L of the FG device that the FiCC cells draw.
const FG_AREA_UM2: f64 = 1.0 * 0.8;

/// Bit pitch and crossing offsets that nvsense is drawn to, those of the pair.
pub const CROSSING: sense::Crossing = sense::Crossing { pitch: 15_840, bitline: 1_000, data: 3_000 };

pub const VIEWS: [&str; 3] = ["spice", "gds", "lef"];

/// The values of design.toml that the views need.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub c_target_ff: f64,
    pub thin_l_um: f64,
}

pub fn read_design(text: &str) -> Result<Design, String> {
    let value: toml::Value = text.parse().map_err(|e| format!("design.toml: {}", e))?;
    let c_target_ff = value
        .get("ficc")
        .and_then(|f| f.get("c_target_ff"))
        .and_then(|v| v.as_float())
        .ok_or("design.toml: no ficc.c_target_ff")?;
    let thin_l_um = value
        .get("leakage")
        .and_then(|l| l.get("device"))
        .and_then(|d| d.as_array())
        .and_then(|list| {
            list.iter()
                .find(|d| d.get("role").and_then(|r| r.as_str()) == Some("read gate"))
        })
        .and_then(|d| d.get("l_um"))
        .and_then(|v| v.as_float())
        .ok_or("design.toml: no read gate in leakage.device")?;
    let design = Design { c_target_ff, thin_l_um };
    design.check(&Facts::sky130a()?)?;
    Ok(design)
}

impl Design {
    /// Every value within what `libcage size` can write, before anything is drawn.
    pub fn check(&self, facts: &Facts) -> Result<(), String> {
        let (least, largest) = size::ficc_target_range(facts, FG_AREA_UM2)?;
        if !(self.c_target_ff >= least && self.c_target_ff <= largest) {
            return Err(format!(
                "design.toml: ficc.c_target_ff {} is outside {:.2} to {:.2} fF, the targets that libcage size can write",
                self.c_target_ff, least, largest
            ));
        }
        let lengths = size::thin_lengths(facts);
        if !lengths.iter().any(|l| (l - self.thin_l_um).abs() < 1e-9) {
            let list: Vec<String> = lengths.iter().map(|l| l.to_string()).collect();
            return Err(format!(
                "design.toml: read gate l_um {} is none of the lengths that libcage size can choose ({} um)",
                self.thin_l_um,
                list.join(", ")
            ));
        }
        Ok(())
    }
}

pub fn run(args: &[String]) -> Result<String, String> {
    let (opts, words) = flags(args, &["views", "kit"])?;
    let [dir] = words.as_slice() else {
        return Err("usage: libcage emit --views spice,gds,lef DIR".into());
    };
    let views: Vec<&str> = opts
        .get("views")
        .map(|v| v.split(',').collect())
        .unwrap_or_else(|| VIEWS.to_vec());
    if let Some(bad) = views.iter().find(|v| !VIEWS.contains(v)) {
        return Err(format!("unknown view '{}': known views are {}", bad, VIEWS.join(", ")));
    }
    let kit = kit::by_name(opts.get("kit").map(|s| s.as_str()).unwrap_or("sky130A"))?;
    let dir = Path::new(dir);
    let text = std::fs::read_to_string(dir.join("design.toml"))
        .map_err(|e| format!("{}: {}", dir.join("design.toml").display(), e))?;
    let design = read_design(&text)?;
    let ficc = cap::build(&kit, design.c_target_ff)?;
    let mut cells = build(&kit, &design, &ficc)?;
    for built in [&ficc.design.element, &ficc.probe, &ficc.comb] {
        cells.push((built.cell.clone(), built.schematic.to_spice(GENERATOR)));
    }
    let mut written = Vec::new();
    for (cell, spice) in &cells {
        write(&kit, dir, cell, spice, &views)?;
        written.push(cell.name.clone());
    }
    if views.contains(&"spice") {
        // The slice is not drawn yet; its schematic is written alone.
        let thin = MosSize { w: um(crate::size::THIN_W), l: um(design.thin_l_um), fingers: 1 };
        let sc = slice::slice_schematic(thin, &slice::SenseSizes::default());
        std::fs::write(dir.join(format!("{}.spice", sc.name)), sc.to_spice(GENERATOR))
            .map_err(|e| format!("cannot write {}.spice: {}", sc.name, e))?;
        written.push(sc.name.clone());
    }
    cap::write_predictions(&ficc, dir)?;
    Ok(format!("wrote {} into {}\n", written.join(", "), dir.display()))
}

/// The pair, the periphery and the device test cells of a design, with their schematics.
pub fn build(kit: &Kit, design: &Design, ficc: &cap::CapResult) -> Result<Vec<(Cell, String)>, String> {
    let thin = MosSize {
        w: um(crate::size::THIN_W),
        l: um(design.thin_l_um),
        fingers: 1,
    };
    let pair = pair::nvpair(kit, &ficc.design.ficc, thin)?;
    let mut out = vec![(pair.cell, pair.schematic.to_spice(GENERATOR))];
    let periphery = sense::nvsense(kit, &slice::SenseSizes::default(), &CROSSING)?;
    let two = sense::nvsense_x2(&periphery, &CROSSING);
    for built in [periphery, two] {
        out.push((built.cell, built.schematic.to_spice(GENERATOR)));
    }
    for t in devices::test_cells(kit, thin, crate::ficc::FG_SIZE)? {
        let spice = t.schematic.to_spice(GENERATOR);
        out.push((t.cell, spice));
    }
    Ok(out)
}

/// Writes the asked-for views of one cell into `dir`.
pub fn write(kit: &Kit, dir: &Path, cell: &Cell, spice: &str, views: &[&str]) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {}", dir.display(), e))?;
    if views.contains(&"gds") {
        cell.write_gds(kit, &dir.join(format!("{}.gds", cell.name)))?;
    }
    if views.contains(&"lef") {
        crate::layout::lef::write_lef(cell, &dir.join(format!("{}.lef", cell.name)))?;
    }
    if views.contains(&"spice") {
        std::fs::write(dir.join(format!("{}.spice", cell.name)), spice)
            .map_err(|e| format!("cannot write {}.spice: {}", cell.name, e))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn design_values() {
        let text = "[ficc]\nc_target_ff = 25.0\n[leakage]\ntotal_na = 1.0\n[[leakage.device]]\nrole = \"read gate\"\nl_um = 0.5\n";
        let d = read_design(text).unwrap();
        assert_eq!(d, Design { c_target_ff: 25.0, thin_l_um: 0.5 });
        assert!(read_design("[ficc]\n").is_err());
        assert!(read_design(&text.replace("read gate", "other")).is_err());
        assert!(read_design("garbage [").is_err());
    }

    #[test]
    fn values_out_of_range() {
        let text = |c: &str, l: &str| {
            format!("[ficc]\nc_target_ff = {}\n[leakage]\n[[leakage.device]]\nrole = \"read gate\"\nl_um = {}\n", c, l)
        };
        assert!(read_design(&text("26.55", "0.5")).is_ok());
        assert!(read_design(&text("26.55", "1.0")).is_ok());
        for (c, l) in [("nan", "0.5"), ("inf", "0.5"), ("-26.55", "0.5"), ("1e6", "0.5"), ("26.55", "1e9"), ("26.55", "1e4"), ("26.55", "-0.5"), ("26.55", "0.15"), ("26.55", "0.51")] {
            assert!(read_design(&text(c, l)).is_err(), "{} {}", c, l);
        }
        let facts = Facts::sky130a().unwrap();
        let (least, largest) = size::ficc_target_range(&facts, FG_AREA_UM2).unwrap();
        for (c, ok) in [(least, true), (least * 0.999, false), (largest, true), (largest * 1.001, false)] {
            let d = Design { c_target_ff: c, thin_l_um: 0.5 };
            assert_eq!(d.check(&facts).is_ok(), ok, "{}", c);
        }
    }
}
