// ------------------------------------------------------------------------------
// cmd/size.rs : libcage size, sizing of the register and design.toml
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::{parse_volts, parse_whole};
use crate::ficc::design::{self, FiccDesign};
use crate::ficc::GENERATOR;
use crate::cells::slice::{self, SenseSizes, Slice};
use crate::cells::{control, register};
use crate::device::MosSize;
use crate::geom::um;
use crate::kit;
use crate::size::facts::Facts;
use crate::size::read::{self, Edge, ReadPath};
use crate::size::spec::{self, Spec};
use crate::size::timing::{self, Restore};
use crate::size::{self, alpha_of, leakage_na, Request, Sizing, C_PAR_FF, IDLE_TARGET_NA};

pub struct SizeResult {
    pub sizing: Sizing,
    pub read: ReadPath,
    pub restore: Restore,
    pub ficc: FiccDesign,
    pub alpha_predicted: f64,
    pub text: String,
    pub toml: String,
}

pub const HELP: &str = "\
Inputs:
  --bits, --dvth, --vdd, --vcg-read  the request: register width, threshold step,
                                     supply and CG level of a restore
  signoff/nvreg8.limits.toml         corners and limits of the specification
  src/size/sky130a_devices.tsv       device table of the kit, built into the tool

Outputs:
  DIR/design.toml   the sizing, which emit, leak-check, pair-check and check read
  DIR/size.txt      the printed report
  standard output   every assumption with its source, the thresholds at each corner,
                    the read window, the restore time and the idle leakage

Exit codes:
  0  sized and written
  1  request refused (out of range, window shut at a corner, unknown kit), nothing
     written; or DIR could not be written
  2  usage error, a value that is no number among them";

#[derive(Debug, clap::Args)]
pub struct Args {
    /// Bits of the register
    #[arg(long, value_name = "N", value_parser = parse_whole, allow_hyphen_values = true)]
    pub bits: usize,

    /// Threshold step of a written cell in V
    #[arg(long, value_name = "V", value_parser = parse_volts, allow_hyphen_values = true)]
    pub dvth: f64,

    /// Supply in V
    #[arg(long, value_name = "V", value_parser = parse_volts, allow_hyphen_values = true)]
    pub vdd: f64,

    /// CG level of a restore in V
    #[arg(long, value_name = "V", value_parser = parse_volts, allow_hyphen_values = true)]
    pub vcg_read: f64,

    /// Folder for design.toml and size.txt, created if missing
    #[arg(long, value_name = "DIR")]
    pub out: PathBuf,

    /// Process kit
    #[arg(long, value_name = "KIT", default_value = "sky130A")]
    pub kit: String,
}

pub fn run(args: &Args) -> Result<String, String> {
    let kit = kit::by_name(&args.kit)?;
    let request = Request {
        bits: args.bits,
        dvth: args.dvth,
        vdd: args.vdd,
        vcg_read: args.vcg_read,
    };
    let out = &args.out;
    if out.as_os_str().to_string_lossy().trim().is_empty() {
        return Err("--out is empty".into());
    }
    if out.exists() && !out.is_dir() {
        return Err(format!("--out {} is not a folder", out.display()));
    }
    let facts = Facts::sky130a()?;
    let spec = Spec::read(&spec::limits_path())?;
    let result = build(&kit, &facts, &spec, &request)?;
    write(out, &result)?;
    Ok(result.text)
}

pub fn build(kit: &kit::Kit, facts: &Facts, spec: &Spec, request: &Request) -> Result<SizeResult, String> {
    let mut sizing = size::size(facts, spec, request)?;
    if (sizing.fg_w - 1.0).abs() > 1e-6 || (sizing.fg_l - 0.8).abs() > 1e-6 {
        return Err(format!(
            "the FG device sizes to W {} um, L {} um, but the FiCC cells draw W 1 um, L 0.8 um",
            sizing.fg_w, sizing.fg_l
        ));
    }
    let ficc = design::for_target(kit, sizing.c_ficc_target_ff)?;
    let (read, bit) = drawn_read_path(kit, facts, spec, &sizing, &ficc)?;
    let sense = read::sense_sizes(read.sense_w, read.sense_l);
    let restore = drawn_restore(kit, facts, spec, &sizing, &bit, &sense, request.bits)?;
    let periphery = size::periphery_leakers(facts, &sense, request.bits, sizing.leak_vdd)?;
    sizing.leakers.extend(periphery);
    let thin = MosSize { w: um(size::THIN_W), l: um(sizing.thin_l()?), fingers: 1 };
    let register = size::register_leakers(facts, thin, &sense, sizing.leak_vdd)?;
    sizing.leakers.extend(register);
    let c_pred = ficc.element.c_fg_cg.total();
    let alpha_predicted = alpha_of(c_pred, sizing.c_gate_ff, C_PAR_FF);
    let text = report(&sizing, &read, &restore, &ficc, alpha_predicted);
    let toml = design_toml(&sizing, &read, &restore, &ficc, alpha_predicted);
    Ok(SizeResult {
        sizing,
        read,
        restore,
        ficc,
        alpha_predicted,
        text,
        toml,
    })
}

/// The read path with the bitline wiring of the drawn slice. The slice is drawn
/// with the sense pair that an estimate of the wiring chose, and the read path is
/// sized again with the wiring predicted from that drawing, until the sense pair
/// stays the same. The slice drawn with that pair goes with it.
fn drawn_read_path(kit: &kit::Kit, facts: &Facts, spec: &Spec, sizing: &Sizing, ficc: &FiccDesign) -> Result<(ReadPath, Slice), String> {
    let thin_l = sizing.thin_l()?;
    let thin = MosSize { w: um(size::THIN_W), l: um(thin_l), fingers: 1 };
    let mut read = read::read_path(facts, spec, sizing, read::WIRE_ESTIMATE_FF, read::WIRE_SOURCE)?;
    for _ in 0..3 {
        let sense = read::sense_sizes(read.sense_w, read.sense_l);
        let drawn = slice::layout(kit, &ficc.ficc, thin, &sense)?;
        let (rbl, rbl_b) = slice::bitline_wire_ff(kit, &drawn)?;
        let next = read::read_path(facts, spec, sizing, rbl.max(rbl_b), WIRE_DRAWN)?;
        let settled = next.sense_w == read.sense_w && next.sense_l == read.sense_l;
        read = next;
        if settled && read.wire_source == WIRE_DRAWN {
            return Ok((read, drawn));
        }
    }
    Err("the sense pair did not settle between the drawn slice's wiring and the read path".into())
}

/// Source of the bitline wiring in the sizing.
const WIRE_DRAWN: &str = "predicted from the drawn nvslice, the larger of RBL and RBL_B";

/// Source of the wiring of the restore path.
const WIRE_RESTORE: &str = "predicted from the drawn nvctrl, nvslice and nvreplica, Magic's nominal rules";

/// The restore path at tt with the wiring of the drawn control block, slice
/// and replica. A bus is its part in nvctrl and its part in one slice for
/// every slice and the replica; each part is predicted from its cell alone.
fn drawn_restore(
    kit: &kit::Kit,
    facts: &Facts,
    spec: &Spec,
    sizing: &Sizing,
    bit: &Slice,
    sense: &SenseSizes,
    bits: usize,
) -> Result<Restore, String> {
    let thin = MosSize { w: um(size::THIN_W), l: um(sizing.thin_l()?), fingers: 1 };
    let replica = control::replica_layout(kit, bit, thin, sense)?;
    let ctrl = control::layout(kit, register::control_edges(&replica.cell)?, bit.height())?;
    let wiring = timing::restore_wiring(bits);

    // Each part's nets traced once in their own cell
    let part = |cell: &crate::layout::Cell, names: Vec<&str>| -> Result<std::collections::BTreeMap<String, f64>, String> {
        let values = slice::nets_wire_ff(kit, cell, &names)?;
        Ok(names.iter().map(|n| n.to_string()).zip(values).collect())
    };
    let in_ctrl = part(&ctrl.cell, wiring.iter().filter_map(|w| w.control.as_deref()).collect())?;
    let in_slice = part(&bit.cell, wiring.iter().filter_map(|w| w.slice.as_ref().map(|s| s.0.as_str())).collect())?;
    let in_replica = part(&replica.cell, wiring.iter().filter_map(|w| w.replica.as_deref()).collect())?;
    let mut wires = std::collections::BTreeMap::new();
    for w in &wiring {
        let mut ff = 0.0;
        if let Some(net) = &w.control {
            ff += in_ctrl[net];
        }
        if let Some((net, copies)) = &w.slice {
            ff += *copies as f64 * in_slice[net];
        }
        if let Some(net) = &w.replica {
            ff += in_replica[net];
        }
        wires.insert(w.net.clone(), ff);
    }
    timing::restore(facts, spec, sizing, sense, bits, &wires, WIRE_RESTORE)
}

fn report(s: &Sizing, rp: &ReadPath, restore: &Restore, f: &FiccDesign, alpha_predicted: f64) -> String {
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
    for a in s.assumptions.iter().chain(&rp.assumptions) {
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
    read_report(&mut out, s, rp);
    writeln!(out).unwrap();
    restore_report(&mut out, restore, s.request.vdd);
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
    writeln!(out, "  {:<16} {:>56.3}", "target", IDLE_TARGET_NA).unwrap();
    writeln!(
        out,
        "  The periphery, replica and control rows count every device of nvsense, nvreplica and nvctrl as off with the full supply across it, a bound."
    )
    .unwrap();
    out
}

fn read_report(out: &mut String, s: &Sizing, rp: &ReadPath) {
    writeln!(
        out,
        "Read currents at each corner's own supply, bitline precharged, alpha {:.2}, dVth {:.3} V ({})",
        s.alpha,
        s.request.dvth,
        crate::size::facts::SOURCE
    )
    .unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:>5} {:>10} {:>10} {:>10} {:>10} {:>7}",
        "corner", "VDD", "CG", "FG erased", "FG +dVth", "erased uA", "+dVth uA", "ratio"
    )
    .unwrap();
    for p in &rp.points {
        writeln!(
            out,
            "  {:<8} {:>5.2} {:>5.2} {:>10.3} {:>10.3} {:>10.3} {:>10.3} {:>7.3}",
            p.corner,
            p.vdd,
            p.vcg,
            s.alpha * p.vcg,
            s.alpha * (p.vcg - s.request.dvth),
            p.erased_ua,
            p.programmed_ua,
            p.ratio()
        )
        .unwrap();
    }
    let (corner, vcg, ratio) = &rp.least_ratio;
    writeln!(out, "  Least current ratio {:.3} at {}, CG {:.2} V", ratio, corner, vcg).unwrap();

    writeln!(out).unwrap();
    writeln!(
        out,
        "Bitline capacitance in fF, sense pair W {:.2} um; devices from {}, wiring {:.2} fF ({})",
        rp.sense_w,
        crate::size::facts::SOURCE,
        rp.wire_ff,
        rp.wire_source
    )
    .unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:>6} {:>9} {:>9} {:>6} {:>8} {:>7} {:>8} {:>8} {:>8}",
        "corner", "VDD", "read", "precharge", "capacitor", "sense", "devices", "wiring", "C_BL", "devices", "C_BL"
    )
    .unwrap();
    writeln!(out, "  {:<8} {:>5} {:>57} {:>17}", "", "", "at VDD", format!("{:.1} V down", read::SAE_DROP_V)).unwrap();
    for b in &rp.bitline {
        write!(out, "  {:<8} {:>5.2}", b.corner, b.vdd).unwrap();
        for (c, width) in b.groups_vdd.iter().zip([6, 9, 9, 6]) {
            write!(out, " {:>width$.2}", c, width = width).unwrap();
        }
        writeln!(
            out,
            " {:>8.2} {:>7.2} {:>8.2} {:>8.2} {:>8.2}",
            b.device_vdd,
            rp.wire_ff,
            b.device_vdd + rp.wire_ff,
            b.device_sae,
            b.device_sae + rp.wire_ff
        )
        .unwrap();
    }
    writeln!(
        out,
        "  read: the read gate on its stack; precharge: precharge and equaliser, off; capacitor: the gate capacitor; sense: the sense input."
    )
    .unwrap();

    writeln!(out).unwrap();
    writeln!(
        out,
        "SAE window after PRE_B rises, margin {:.0} mV, SAE point the fast bitline {:.1} V down, read gates off at SAE",
        rp.margin_mv,
        read::SAE_DROP_V
    )
    .unwrap();
    writeln!(
        out,
        "  {:<8} {:>5} {:>10} {:>9} {:>9} {:>13} {:>8} {:>8} {:>7} {:>10} {:>8}",
        "corner", "CG", "headroom V", "start ns", "end ns", "end by", "SAE ns", "SAE mV", "inside", "peak at V", "peak mV"
    )
    .unwrap();
    for p in &rp.points {
        let w = &p.window;
        writeln!(
            out,
            "  {:<8} {:>5.2} {:>10.3} {:>9} {:>9.3} {:>13} {:>8.3} {:>8.1} {:>7} {:>10} {:>8.1}",
            p.corner,
            p.vcg,
            p.headroom,
            w.start_ns.map(|t| format!("{:.3}", t)).unwrap_or_else(|| "shut".into()),
            w.end_ns,
            match w.end_by {
                Edge::Differential => "differential",
                Edge::Headroom => "headroom",
            },
            w.sae_ns,
            w.sae_mv,
            if w.holds_sae() { "yes" } else { "NO" },
            if p.peak.inside { format!("{:.3}", p.peak.fall_v) } else { format!("> {:.3}", p.peak.fall_v) },
            p.peak.mv
        )
        .unwrap();
    }
    if let Some((late, early)) = read::common_window(&rp.points) {
        writeln!(
            out,
            "  Over every corner and CG level: {:.3} to {:.3} ns (opens last at {}, CG {:.2} V; closes first at {}, CG {:.2} V)",
            late.window.start_ns.unwrap_or(f64::NAN),
            early.window.end_ns,
            late.corner,
            late.vcg,
            early.corner,
            early.vcg
        )
        .unwrap();
    }
    writeln!(
        out,
        "  The window opens when the differential reaches the margin and ends when it falls back under it or when the fast bitline"
    )
    .unwrap();
    writeln!(
        out,
        "  reaches the headroom level, Vth of {} {}/{} um + {:.1} V, under which the input pair does not conduct when SAE fires.",
        read::SENSE_DEVICE,
        read::SENSE_VTH_SIZE.0,
        read::SENSE_VTH_SIZE.1,
        read::HEADROOM_MARGIN_V
    )
    .unwrap();
    writeln!(out, "  Peak: the fall of the fast bitline at the largest differential, and that differential.").unwrap();
    let rising = rp.points.iter().filter(|p| !p.peak.inside).count();
    if rising > 0 {
        writeln!(
            out,
            "  At {} of {} points the differential still grows at the lowest level that both tables hold (marked >), past the headroom level.",
            rising,
            rp.points.len()
        )
        .unwrap();
    }

    writeln!(out).unwrap();
    writeln!(
        out,
        "Sense pair, {} at L {} um, bitline gain {:.3} at tt (d differential / d dVth at the SAE point)",
        read::SENSE_DEVICE,
        rp.sense_l,
        rp.gain
    )
    .unwrap();
    writeln!(out, "  {:>6} {:>12} {:>6} {:>14} {:>8}", "W um", "sigma_vth mV", "gain", "CG-referred mV", "chosen").unwrap();
    for o in &rp.sense_options {
        writeln!(
            out,
            "  {:>6.2} {:>12.2} {:>6.3} {:>14.2} {:>8}",
            o.w,
            o.sigma_vth_mv,
            o.gain,
            o.referred_mv(),
            if (o.w - rp.sense_w).abs() < 1e-9 { "yes" } else { "" }
        )
        .unwrap();
    }
    writeln!(
        out,
        "  Each gain is taken with that width's input gate on the bitlines. Share of the sense amplifier {:.1} mV; the latch devices are not counted.",
        s.sigma_sense_mv
    )
    .unwrap();

    writeln!(out).unwrap();
    writeln!(out, "Read-path sigma, CG-referred (mV)").unwrap();
    let rows: Vec<(String, String)> = vec![
        (
            format!("Cells, read stack at V_FG {:.3} V, one cell at FG", rp.read_fg),
            format!("{:.2}", rp.cell_fg_mv),
        ),
        (
            "Cells, pair at CG (sqrt 2 / alpha)".into(),
            format!(
                "{:.2} (share {:.1}, {:.0} samples, sampling error {:.1} %, 2-sigma bound {:.2})",
                rp.cells_mv,
                s.sigma_cells_mv,
                rp.stack_samples,
                100.0 * rp.sampling_error,
                rp.cells_mv * (1.0 + 2.0 * rp.sampling_error)
            ),
        ),
        (
            "Cells, FG device Vth alone (Pelgrom)".into(),
            format!("{:.2} (for comparison)", rp.pelgrom_mv),
        ),
        (
            format!("Sense pair, W {:.2} um (sqrt 2 sigma_vth / gain)", rp.sense_w),
            format!("{:.2} (share {:.1})", rp.sense_mv, s.sigma_sense_mv),
        ),
        ("Predicted offset sigma".into(), format!("{:.2} (budget {:.1})", rp.offset_mv, s.sigma_total_mv)),
    ];
    for (k, v) in rows {
        writeln!(out, "  {:<54} {}", k, v).unwrap();
    }
}

fn restore_report(out: &mut String, r: &Restore, vdd: f64) {
    writeln!(out, "Predicted restore delay at tt, RE to the last Q at 10 % of VDD").unwrap();
    writeln!(
        out,
        "  {:<30} {:<7} {:<5} {:<12} {:>6} {:>7} {:>7} {:>7} {:>8} {:>7} {:>7}",
        "stage", "output", "edge", "table", "drive", "gate", "drains", "wire", "ramp in", "delay", "at"
    )
    .unwrap();
    writeln!(
        out,
        "  {:<30} {:<7} {:<5} {:<12} {:>6} {:>7} {:>7} {:>7} {:>8} {:>7} {:>7}",
        "", "", "", "", "", "fF", "fF", "fF", "ps", "ps", "ns"
    )
    .unwrap();
    for a in r.arrivals.iter().skip(1) {
        let edge = a.edge.map(timing::Edge::name).unwrap_or("");
        match a.stage {
            Some((table, drive)) => writeln!(
                out,
                "  {:<30} {:<7} {:<5} {:<12} {:>6.2} {:>7.2} {:>7.2} {:>7.2} {:>8.0} {:>7.0} {:>7.3}",
                a.label, a.net, edge, table, drive, a.load.gate_ff, a.load.junction_ff, a.load.wire_ff, a.ramp_in_ps, a.delay_ps, a.ns
            ),
            None if a.net == "RBLR" => writeln!(
                out,
                "  {:<30} {:<7} {:<5} {:<12} {:>6} {:>7.2} {:>7} {:>7.2} {:>8} {:>7.0} {:>7.3}",
                a.label, a.net, edge, "bitline", "", r.replica_device_ff, "", r.replica_wire_ff, "", a.delay_ps, a.ns
            ),
            None => writeln!(out, "  {:<30} {:<7} {:<5} {:<12} {:>60.3}", format!("{}, {}", a.label, a.from), a.net, "", "", a.ns),
        }
        .unwrap();
    }
    let last = r.arrivals.last().expect("a restore path");
    writeln!(
        out,
        "  {:<30} {:<7} {:<5} {:<12} {:>52.0} {:>7.3}",
        format!("{} to 10 % of VDD", last.net),
        last.net,
        "fall",
        "",
        (r.delay_ns - last.ns) * 1e3,
        r.delay_ns
    )
    .unwrap();
    writeln!(out).unwrap();

    // Parts between the nodes that the restore bench prints
    let at = |net: &str| r.at(net).unwrap_or(f64::NAN);
    let read = r.arrivals.iter().find(|a| a.net == "READ").map(|a| a.from.clone()).unwrap_or_default();
    let parts = [
        (format!("RE to the read start ({})", read), at("READ")),
        ("Read start to SAE".to_string(), at("SAE") - at("READ")),
        ("SAE to CAP".to_string(), at("CAP") - at("SAE")),
        (format!("CAP to {} at 10 % of VDD", last.net), r.delay_ns - at("CAP")),
        ("Restore delay".to_string(), r.delay_ns),
    ];
    for (name, ns) in parts {
        writeln!(out, "  {:<54} {:.3} ns", name, ns).unwrap();
    }
    let notes = [
        "Each stage is read from its delay table (the delay_ and slew_ rows at tt) at its load over its drive".to_string(),
        "and at its input's ramp, the input's 10 to 90 % time over 0.8. Drive is the W of the conducting path in".to_string(),
        "series over the W of the table's device of the same polarity and L. Load is the gate capacitance of every".to_string(),
        "gate on the node (cgate_rise, cgate_fall per um of W), the junction of every drain and source end on it".to_string(),
        "(cjunction) and its wiring. A bus is its part in nvctrl and one slice's part for each slice and the replica.".to_string(),
        format!("Wiring {}.", r.wire_source),
        format!(
            "The replica bitline falls from {:.2} V with its erased cell at V_FG {:.3} V from the read start, and its",
            vdd, r.read_fg
        ),
        format!("ramp is VDD over its slope at VDD / 2, {:.3} V/ns.", r.replica_slope),
        format!("Device facts from {}.", crate::size::facts::SOURCE),
        "Not counted: the SAE keeper against the latch, the overlap of drains outside the driving path, the".to_string(),
        "charge that PRE_B pushes onto the bitlines as it rises, and the resistance of the buses.".to_string(),
    ];
    for line in notes {
        writeln!(out, "  {}", line).unwrap();
    }
}

fn design_toml(s: &Sizing, rp: &ReadPath, restore: &Restore, f: &FiccDesign, alpha_predicted: f64) -> String {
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
    writeln!(t, "[bitline]").unwrap();
    writeln!(t, "wire_ff       = {:.4}", rp.wire_ff).unwrap();
    writeln!(t, "wire_source   = \"{}\"", rp.wire_source).unwrap();
    writeln!(t, "device_source = \"{}\"", crate::size::facts::SOURCE).unwrap();
    writeln!(t, "sense_w_um    = {}", rp.sense_w).unwrap();
    for b in &rp.bitline {
        writeln!(t).unwrap();
        writeln!(t, "[[bitline.corner]]").unwrap();
        writeln!(t, "corner        = \"{}\"", b.corner).unwrap();
        writeln!(t, "vdd           = {:.3}", b.vdd).unwrap();
        writeln!(t, "device_ff_vdd = {:.4}", b.device_vdd).unwrap();
        writeln!(t, "device_ff_sae = {:.4}", b.device_sae).unwrap();
        writeln!(t, "c_ff_vdd      = {:.4}", b.device_vdd + rp.wire_ff).unwrap();
        writeln!(t, "c_ff_sae      = {:.4}", b.device_sae + rp.wire_ff).unwrap();
    }
    writeln!(t).unwrap();
    let (corner, vcg, ratio) = &rp.least_ratio;
    writeln!(t, "[read]").unwrap();
    writeln!(t, "margin_mv          = {:.1}", rp.margin_mv).unwrap();
    writeln!(t, "sae_drop_v         = {:.3}", read::SAE_DROP_V).unwrap();
    writeln!(t, "least_ratio        = {:.4}", ratio).unwrap();
    writeln!(t, "least_ratio_corner = \"{}\"", corner).unwrap();
    writeln!(t, "least_ratio_vcg    = {:.3}", vcg).unwrap();
    for p in &rp.points {
        writeln!(t).unwrap();
        writeln!(t, "[[read.window]]").unwrap();
        writeln!(t, "corner      = \"{}\"", p.corner).unwrap();
        writeln!(t, "vcg         = {:.3}", p.vcg).unwrap();
        writeln!(t, "ratio       = {:.4}", p.ratio()).unwrap();
        writeln!(t, "start_ns    = {:.4}", p.window.start_ns.unwrap_or(f64::NAN)).unwrap();
        writeln!(t, "end_ns      = {:.4}", p.window.end_ns).unwrap();
        writeln!(t, "sae_ns      = {:.4}", p.window.sae_ns).unwrap();
        writeln!(t, "sae_mv      = {:.2}", p.window.sae_mv).unwrap();
        writeln!(t, "peak_fall_v = {:.4}", p.peak.fall_v).unwrap();
        writeln!(t, "peak_mv     = {:.2}", p.peak.mv).unwrap();
        writeln!(t, "peak_inside = {}", p.peak.inside).unwrap();
    }
    writeln!(t).unwrap();
    writeln!(t, "[sense]").unwrap();
    writeln!(t, "device       = \"sky130_fd_pr__{}\"", read::SENSE_DEVICE).unwrap();
    writeln!(t, "input_w_um   = {}", rp.sense_w).unwrap();
    writeln!(t, "input_l_um   = {}", rp.sense_l).unwrap();
    writeln!(t, "sigma_vth_mv = {:.3}", rp.sense_vth_sigma_mv).unwrap();
    writeln!(t, "gain         = {:.4}", rp.gain).unwrap();
    writeln!(t, "sigma_mv     = {:.3}", rp.sense_mv).unwrap();
    writeln!(t).unwrap();
    writeln!(t, "[offset]").unwrap();
    writeln!(t, "sigma_mv = {:.3}", rp.offset_mv).unwrap();
    writeln!(t, "cells_mv = {:.3}", rp.cells_mv).unwrap();
    writeln!(t, "sense_mv = {:.3}", rp.sense_mv).unwrap();
    writeln!(t).unwrap();
    writeln!(t, "[delay]").unwrap();
    writeln!(t, "t_restore_ns = {:.4}", restore.delay_ns).unwrap();
    writeln!(t, "t_bitline_ns = {:.4}", rp.t_sae_ns).unwrap();
    writeln!(t, "t_replica_ns = {:.4}", restore.replica_fall_ns).unwrap();
    writeln!(t, "wire_source  = \"{}\"", restore.wire_source).unwrap();
    for a in restore.arrivals.iter().skip(1) {
        writeln!(t).unwrap();
        writeln!(t, "[[delay.node]]").unwrap();
        writeln!(t, "net      = \"{}\"", a.net).unwrap();
        writeln!(t, "from     = \"{}\"", a.from).unwrap();
        writeln!(t, "load_ff  = {:.4}", a.load.total()).unwrap();
        writeln!(t, "delay_ps = {:.2}", a.delay_ps).unwrap();
        writeln!(t, "at_ns    = {:.4}", a.ns).unwrap();
    }
    writeln!(t).unwrap();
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
