// ------------------------------------------------------------------------------
// cmd/size.rs : libcage size, sizing of the register and design.toml
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::flags;
use crate::ficc::design::{self, FiccDesign};
use crate::ficc::GENERATOR;
use crate::kit;
use crate::size::facts::Facts;
use crate::size::{self, alpha_of, leakage_na, Request, Sizing, C_PAR_FF};

pub struct SizeResult {
    pub sizing: Sizing,
    pub ficc: FiccDesign,
    pub alpha_predicted: f64,
    pub text: String,
    pub toml: String,
}

fn number(opts: &std::collections::BTreeMap<String, String>, key: &str) -> Result<f64, String> {
    let text = opts.get(key).ok_or_else(|| format!("--{} is required", key))?;
    let t = text.trim_end_matches('V');
    t.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| format!("--{} '{}' is not a number", key, text))
}

pub fn run(args: &[String]) -> Result<String, String> {
    let (opts, words) = flags(args, &["bits", "dvth", "vdd", "vcg-read", "out", "kit"])?;
    if let Some(w) = words.first() {
        return Err(format!("unexpected argument '{}'", w));
    }
    let kit_name = opts.get("kit").map(|s| s.as_str()).unwrap_or("sky130A");
    let kit = kit::by_name(kit_name)?;
    let bits_text = opts.get("bits").ok_or("--bits is required")?;
    let bits: usize = bits_text
        .parse()
        .map_err(|_| format!("--bits '{}' is not a whole number", bits_text))?;
    let request = Request {
        bits,
        dvth: number(&opts, "dvth")?,
        vdd: number(&opts, "vdd")?,
        vcg_read: number(&opts, "vcg-read")?,
    };
    let out = opts.get("out").ok_or("--out DIR is required")?;
    if out.trim().is_empty() {
        return Err("--out is empty".into());
    }
    let out = PathBuf::from(out);
    if out.exists() && !out.is_dir() {
        return Err(format!("--out {} is not a folder", out.display()));
    }
    let facts = Facts::sky130a()?;
    let result = build(&kit, &facts, &request)?;
    write(&out, &result)?;
    Ok(result.text)
}

pub fn build(kit: &kit::Kit, facts: &Facts, request: &Request) -> Result<SizeResult, String> {
    let sizing = size::size(facts, request)?;
    if (sizing.fg_w - 1.0).abs() > 1e-6 || (sizing.fg_l - 0.8).abs() > 1e-6 {
        return Err(format!(
            "the FG device sizes to W {} um, L {} um, but the FiCC cells draw W 1 um, L 0.8 um",
            sizing.fg_w, sizing.fg_l
        ));
    }
    let ficc = design::for_target(kit, sizing.c_ficc_target_ff)?;
    let c_pred = ficc.element.c_fg_cg.total();
    let alpha_predicted = alpha_of(c_pred, sizing.c_gate_ff, C_PAR_FF);
    let text = report(&sizing, &ficc, alpha_predicted);
    let toml = design_toml(&sizing, &ficc, alpha_predicted);
    Ok(SizeResult {
        sizing,
        ficc,
        alpha_predicted,
        text,
        toml,
    })
}

fn report(s: &Sizing, f: &FiccDesign, alpha_predicted: f64) -> String {
    let mut out = String::new();
    let r = &s.request;
    writeln!(
        out,
        "nvreg{} for dVth {:.3} V, VDD {:.2} V, CG read {:.2} V",
        r.bits, r.dvth, r.vdd, r.vcg_read
    )
    .unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Assumptions").unwrap();
    for a in &s.assumptions {
        writeln!(out, "  {:<46} {:<28} {}", a.name, a.value, a.source).unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, "Sizing").unwrap();
    let rows: Vec<(&str, String)> = vec![
        ("Least CG coupling ratio", format!("{:.3}", s.alpha_min)),
        ("Design CG coupling ratio", format!("{:.3}", s.alpha)),
        ("FG device W L needed", format!("{:.3} um2", s.fg_area_min)),
        ("FG device", format!("W {:.2} um, L {:.2} um", s.fg_w, s.fg_l)),
        ("CG-referred pair sigma", format!("{:.2} mV (budget {:.1})", s.pair_sigma_mv, s.sigma_cells_mv)),
        ("Gate capacitance", format!("{:.3} fF", s.c_gate_ff)),
        ("FiCC target C(FG,CG)", format!("{:.2} fF", s.c_ficc_target_ff)),
        ("FiCC predicted C(FG,CG)", format!("{:.2} fF", f.element.c_fg_cg.total())),
        ("FiCC cage outline", {
            let o = f.ficc.size.outline();
            format!("{:.2} x {:.2} um", o.width() as f64 / 1e3, o.height() as f64 / 1e3)
        }),
        ("CG coupling ratio predicted", format!("{:.3}", alpha_predicted)),
    ];
    for (k, v) in rows {
        writeln!(out, "  {:<46} {}", k, v).unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, "Program and erase thresholds (V)").unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:>9} {:>8} {:>10} {:>8} {:>7} {:>6} {:>5}",
        "corner", "VDD", "program", "written", "unwritten", "erase", "erased", "kept", "open"
    )
    .unwrap();
    for w in &s.windows {
        writeln!(
            out,
            "  {:<8} {:>5.2} {:>9.3} {:>8.3} {:>10.3} {:>8.3} {:>7.3} {:>6.3} {:>5}",
            w.corner,
            w.vdd,
            w.program_threshold,
            w.written_field,
            w.unwritten_field,
            w.erase_threshold,
            w.erased_field,
            w.kept_field,
            if w.open() { "yes" } else { "NO" }
        )
        .unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, "Idle leakage at ff, 85 C, {:.3} V, devices off in idle", s.leak_vdd).unwrap();
    writeln!(out, "  {:<16} {:<16} {:>6} {:>6} {:>6} {:>10} {:>9}", "role", "device", "W um", "L um", "count", "each pA", "sum nA").unwrap();
    for l in &s.leakers {
        writeln!(
            out,
            "  {:<16} {:<16} {:>6.2} {:>6.2} {:>6} {:>10.2} {:>9.3}",
            l.role,
            l.device,
            l.w,
            l.l,
            l.count,
            l.ioff_pa,
            l.total_na()
        )
        .unwrap();
    }
    writeln!(out, "  {:<16} {:>56.3}", "total", leakage_na(&s.leakers)).unwrap();
    writeln!(
        out,
        "  The sense amplifier, precharge, restore latch and control block are not sized yet, so the sum holds the bit cells alone."
    )
    .unwrap();
    out
}

fn design_toml(s: &Sizing, f: &FiccDesign, alpha_predicted: f64) -> String {
    let mut t = String::new();
    writeln!(t, "# design.toml : generated by {} size, do not edit", GENERATOR).unwrap();
    writeln!(t).unwrap();
    writeln!(t, "[request]").unwrap();
    writeln!(t, "bits     = {}", s.request.bits).unwrap();
    writeln!(t, "dvth     = {}", s.request.dvth).unwrap();
    writeln!(t, "vdd      = {}", s.request.vdd).unwrap();
    writeln!(t, "vcg_read = {}", s.request.vcg_read).unwrap();
    writeln!(t).unwrap();
    writeln!(t, "[coupling]").unwrap();
    writeln!(t, "alpha_min       = {:.4}", s.alpha_min).unwrap();
    writeln!(t, "alpha           = {:.4}", s.alpha).unwrap();
    writeln!(t, "alpha_predicted = {:.4}", alpha_predicted).unwrap();
    writeln!(t, "c_gate_ff       = {:.4}", s.c_gate_ff).unwrap();
    writeln!(t, "c_par_ff        = {:.4}", C_PAR_FF).unwrap();
    writeln!(t).unwrap();
    writeln!(t, "[fg]").unwrap();
    writeln!(t, "device   = \"sky130_fd_pr__nfet_g5v0d10v5\"").unwrap();
    writeln!(t, "w_um     = {}", s.fg_w).unwrap();
    writeln!(t, "l_um     = {}", s.fg_l).unwrap();
    writeln!(t, "sigma_mv = {:.3}", s.pair_sigma_mv).unwrap();
    writeln!(t).unwrap();
    writeln!(t, "[offset]").unwrap();
    writeln!(t, "# the FG pair alone, until the whole read path is sized").unwrap();
    writeln!(t, "sigma_placeholder_mv = {:.3}", s.pair_sigma_mv).unwrap();
    writeln!(t).unwrap();
    let o = f.ficc.size.outline();
    writeln!(t, "[ficc]").unwrap();
    writeln!(t, "c_target_ff    = {:.4}", s.c_ficc_target_ff).unwrap();
    writeln!(t, "c_predicted_ff = {:.4}", f.element.c_fg_cg.total()).unwrap();
    writeln!(t, "ribs           = {}", f.ficc.size.ribs).unwrap();
    writeln!(t, "arm_nm         = {}", f.ficc.size.arm).unwrap();
    writeln!(t, "outline_um     = [{:.3}, {:.3}]", o.width() as f64 / 1e3, o.height() as f64 / 1e3).unwrap();
    writeln!(t).unwrap();
    for w in &s.windows {
        writeln!(t, "[window.{}]", w.corner).unwrap();
        writeln!(t, "vdd               = {:.3}", w.vdd).unwrap();
        writeln!(t, "program_threshold = {:.4}", w.program_threshold).unwrap();
        writeln!(t, "erase_threshold   = {:.4}", w.erase_threshold).unwrap();
        writeln!(t, "open              = {}", w.open()).unwrap();
        writeln!(t).unwrap();
    }
    writeln!(t, "[leakage]").unwrap();
    writeln!(t, "vdd      = {:.4}", s.leak_vdd).unwrap();
    writeln!(t, "total_na = {:.4}", leakage_na(&s.leakers)).unwrap();
    for l in &s.leakers {
        writeln!(t, "[[leakage.device]]").unwrap();
        writeln!(t, "role    = \"{}\"", l.role).unwrap();
        writeln!(t, "device  = \"sky130_fd_pr__{}\"", l.device).unwrap();
        writeln!(t, "w_um    = {}", l.w).unwrap();
        writeln!(t, "l_um    = {}", l.l).unwrap();
        writeln!(t, "count   = {}", l.count).unwrap();
        writeln!(t, "ioff_pa = {:.4}", l.ioff_pa).unwrap();
    }
    t
}

fn write(dir: &Path, r: &SizeResult) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {}", dir.display(), e))?;
    std::fs::write(dir.join("design.toml"), &r.toml).map_err(|e| format!("cannot write design.toml: {}", e))?;
    std::fs::write(dir.join("size.txt"), &r.text).map_err(|e| format!("cannot write size.txt: {}", e))?;
    Ok(())
}
