// ------------------------------------------------------------------------------
// cmd/cap.rs : libcage cap, FiCC geometry for a target capacitance
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::emit::View;
use super::parse_capacitance;
use crate::ficc::design::{self, FiccDesign};
use crate::ficc::model::CapTerms;
use crate::ficc::{comb_probe_cell, ficc_probe_cell, Built, GENERATOR};
use crate::geom::to_um;
use crate::kit::{self, Kit};

/// Everything `cap` prints and writes, built before anything is written.
pub struct CapResult {
    pub design: FiccDesign,
    pub probe: Built,
    pub comb: Built,
    pub table: String,
}

pub const HELP: &str = "\
Inputs:
  --target C   C(FG,CG) to reach, with its unit (30f, 30fF, 0.03pF, 3e-14F)
  --kit KIT    process kit; sky130A is the one known

Outputs:
  standard output  geometry per layer, predicted C(FG,CG) and C(FG,AGG) of the caged
                   cell and of an uncaged comb of equal C, areas and sources
  --out DIR        ficc, ficc_probe and comb_probe as .gds and .spice, ficc.pred.spice
                   with the predicted capacitances and cap.txt with the table;
                   without --out nothing is written

Exit codes:
  0  geometry found (and written)
  1  a target that does not fit, an unknown kit or --out not a folder, nothing
     written; or DIR could not be written
  2  usage error, a target that is no capacitance or not above zero among them";

#[derive(Debug, clap::Args)]
pub struct Args {
    /// Target C(FG,CG), as in 30f
    #[arg(long, value_name = "C", value_parser = parse_capacitance, allow_hyphen_values = true)]
    pub target: f64,

    /// Process kit, as in sky130A
    #[arg(long, value_name = "KIT")]
    pub kit: String,

    /// Folder for the three FiCC cells and the predictions
    #[arg(long, value_name = "DIR")]
    pub out: Option<PathBuf>,
}

pub fn run(args: &Args) -> Result<String, String> {
    let kit = kit::by_name(&args.kit)?;
    if let Some(dir) = &args.out {
        if dir.exists() && !dir.is_dir() {
            return Err(format!("--out {} is not a folder", dir.display()));
        }
    }
    let result = build(&kit, args.target * 1e15)?;
    if let Some(dir) = &args.out {
        write_views(&kit, &result, dir)?;
    }
    Ok(result.table)
}

pub fn build(kit: &Kit, target_ff: f64) -> Result<CapResult, String> {
    let design = design::for_target(kit, target_ff)?;
    let probe = ficc_probe_cell(kit, "ficc_probe", &design.ficc)?;
    let comb = comb_probe_cell(kit, "comb_probe", design.comb)?;
    let table = report(kit, target_ff, &design, &probe, &comb);
    Ok(CapResult {
        design,
        probe,
        comb,
        table,
    })
}

fn terms_row(out: &mut String, name: &str, t: &CapTerms) {
    writeln!(
        out,
        "  {:<28} {:>9.3} {:>9.3} {:>9.3} {:>9.3}",
        name,
        t.sidewall,
        t.plate,
        t.fringe,
        t.total()
    )
    .unwrap();
}

fn report(kit: &Kit, target_ff: f64, d: &FiccDesign, probe: &Built, comb: &Built) -> String {
    let mut out = String::new();
    let s = d.ficc.size;
    let o = s.outline();
    let caps = kit.caps;
    writeln!(out, "FiCC for {:.2} fF on {}", target_ff, kit.name).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Geometry per layer").unwrap();
    writeln!(out, "  {:<6} {:<34} {}", "layer", "role", "drawn").unwrap();
    writeln!(
        out,
        "  {:<6} {:<34} {} ribs a side, {:.3} um wide at {:.3} um space, spine {:.3} um, arm {:.3} um",
        "met2",
        "inner fishbone (FG)",
        s.ribs,
        to_um(s.rib_width),
        to_um(s.rib_space),
        to_um(s.spine_width),
        to_um(s.arm)
    )
    .unwrap();
    writeln!(
        out,
        "  {:<6} {:<34} {} a side, ring {:.3} um wide",
        "met2",
        "outer ribs and ring (CG)",
        s.ribs - 1,
        to_um(s.ring_width)
    )
    .unwrap();
    let exit = d.ficc.cage.report().exit;
    writeln!(
        out,
        "  {:<6} {:<34} solid, one FG exit {:.3} x {:.3} um",
        "met1",
        "floor (CG)",
        to_um(exit.width()),
        to_um(exit.height())
    )
    .unwrap();
    writeln!(out, "  {:<6} {:<34} solid", "met3", "roof (CG)").unwrap();
    let r = d.ficc.cage.report();
    writeln!(
        out,
        "  {:<6} {:<34} {} on the ring, largest gap {:.3} um",
        "via",
        "ring to floor",
        r.via1_count,
        to_um(r.via1_gap)
    )
    .unwrap();
    writeln!(
        out,
        "  {:<6} {:<34} {} on the ring, largest gap {:.3} um",
        "via2",
        "ring to roof",
        r.via2_count,
        to_um(r.via2_gap)
    )
    .unwrap();
    writeln!(
        out,
        "  {:<6} {:<34} {:.3} x {:.3} um",
        "",
        "cage outline",
        to_um(o.width()),
        to_um(o.height())
    )
    .unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Predicted coupling (fF), from the Magic sky130A extraction rules").unwrap();
    writeln!(
        out,
        "  {:<28} {:>9} {:>9} {:>9} {:>9}",
        "", "sidewall", "plate", "fringe", "total"
    )
    .unwrap();
    terms_row(&mut out, "C(FG,CG) FiCC", &d.element.c_fg_cg);
    terms_row(&mut out, "C(FG,CG) uncaged comb", &comb.c_fg_cg);
    let caged = probe.c_fg_agg.unwrap_or_default();
    let open = comb.c_fg_agg.unwrap_or_default();
    terms_row(&mut out, "C(FG,AGG) FiCC", &caged);
    terms_row(&mut out, "C(FG,AGG) uncaged comb", &open);
    let ratio = if open.total() > 0.0 { caged.total() / open.total() } else { f64::NAN };
    writeln!(out).unwrap();
    let area = d.element.cell.area_um2();
    let c = d.element.c_fg_cg.total();
    writeln!(out, "  {:<28} {:>9.4}", "aggressor coupling ratio", ratio).unwrap();
    writeln!(out, "  {:<28} {:>9.3}", "comb over FiCC C(FG,CG)", comb.c_fg_cg.total() / c).unwrap();
    writeln!(out, "  {:<28} {:>9.2} um2", "FiCC cell area", area).unwrap();
    writeln!(out, "  {:<28} {:>9.2} um2", "cage area", o.area() as f64 * 1e-6).unwrap();
    writeln!(out, "  {:<28} {:>9.3} fF/um2", "density over the cage", c / (o.area() as f64 * 1e-6)).unwrap();
    writeln!(out, "  {:<28} {:>9.2} um2", "comb cell area", comb.cell.area_um2()).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Sources").unwrap();
    for src in [caps.met1.source, caps.met2.source, caps.met3.source, caps.met2_met1.source, caps.met3_met2.source, caps.met3_met1.source] {
        writeln!(out, "  {}", src).unwrap();
    }
    writeln!(
        out,
        "  fringe spread over the halo as (2/pi) atan(d / h), h the dielectric height, cut at the nearest same-layer shape"
    )
    .unwrap();
    out
}

pub fn write_views(kit: &Kit, r: &CapResult, dir: &Path) -> Result<(), String> {
    for built in [&r.design.element, &r.probe, &r.comb] {
        super::emit::write(kit, dir, &built.cell, &built.schematic.to_spice(GENERATOR), &[View::Gds, View::Spice])?;
    }
    write_predictions(r, dir)
}

/// The predicted capacitances for the benches, and the printed table.
pub fn write_predictions(r: &CapResult, dir: &Path) -> Result<(), String> {
    let caged = r.probe.c_fg_agg.unwrap_or_default().total();
    let open = r.comb.c_fg_agg.unwrap_or_default().total();
    let mut pred = String::new();
    writeln!(pred, "* ficc.pred.spice : generated by {} cap, do not edit", GENERATOR).unwrap();
    writeln!(pred, ".param c_pred_ficc = {:.6e}", r.design.element.c_fg_cg.total() * 1e-15).unwrap();
    writeln!(pred, ".param c_pred_comb = {:.6e}", r.comb.c_fg_cg.total() * 1e-15).unwrap();
    writeln!(pred, ".param c_pred_agg_ficc = {:.6e}", caged * 1e-15).unwrap();
    writeln!(pred, ".param c_pred_agg_comb = {:.6e}", open * 1e-15).unwrap();
    std::fs::write(dir.join("ficc.pred.spice"), pred).map_err(|e| format!("cannot write the prediction: {}", e))?;
    std::fs::write(dir.join("cap.txt"), &r.table).map_err(|e| format!("cannot write cap.txt: {}", e))?;
    Ok(())
}
