// ------------------------------------------------------------------------------
// size/mod.rs : sizing equations of the register and their assumptions
// ------------------------------------------------------------------------------

pub mod facts;
pub mod read;
pub mod spec;
pub mod timing;

use crate::cells::control::{control_schematic, replica_schematic};
use crate::cells::slice::{sense_schematic, SenseSizes};
use crate::circuit::{Device, MosModel};
use crate::device::MosSize;
use facts::Facts;
use spec::Spec;

pub const FG_DEVICE: &str = "nfet_g5v0d10v5";

/// The idle leakage is summed at this corner, at its own supply.
pub const LEAK_CORNER: &str = "ff_hot";

/// One value used by the sizing, with where it came from.
#[derive(Clone, Debug)]
pub struct Assumption {
    pub name: String,
    pub value: String,
    pub source: String,
}

fn assume(list: &mut Vec<Assumption>, name: &str, value: String, source: &str) {
    list.push(Assumption {
        name: name.to_string(),
        value,
        source: source.to_string(),
    });
}

// ------------------------------------------------------------------------------
// Equations
// ------------------------------------------------------------------------------

/// The largest value and where it occurs. Ties keep the first.
pub fn worst<'a>(values: &'a [(String, f64)]) -> Option<&'a (String, f64)> {
    values.iter().fold(None, |acc: Option<&(String, f64)>, v| match acc {
        Some(a) if a.1 >= v.1 => Some(a),
        _ => Some(v),
    })
}

/// Smallest CG coupling ratio at which the erased cell conducts at the lowest CG
/// read level: alpha Vcg_min >= Vth_max + Vov_min.
pub fn alpha_min(vth_max: f64, vov_min: f64, vcg_min: f64) -> Result<f64, String> {
    if !(vcg_min > 0.0) {
        return Err(format!("CG read level {:.3} V must be above zero", vcg_min));
    }
    Ok((vth_max + vov_min) / vcg_min)
}

/// Design CG coupling ratio: the least plus the margin, rounded up to the next
/// hundredth, at least the floor, and never past the largest that a FiCC can give.
pub fn design_alpha(alpha_min: f64, vcg_min: f64) -> Result<f64, String> {
    if !alpha_min.is_finite() {
        return Err(format!("least CG coupling ratio '{}' is not a number", alpha_min));
    }
    // The small offset keeps a sum such as 0.94 + 0.03 from rounding up to 0.98.
    let alpha = (((alpha_min + ALPHA_MARGIN) * 100.0 - 1e-9).ceil() / 100.0).max(ALPHA_FLOOR);
    if !(alpha <= ALPHA_MAX + 1e-12) {
        return Err(format!(
            "CG read level {:.3} V needs a CG coupling ratio of {:.3} ({:.3} and the {} margin), beyond what a FiCC can give ({})",
            vcg_min, alpha, alpha_min, ALPHA_MARGIN, ALPHA_MAX
        ));
    }
    Ok(alpha)
}

/// Sigma budget of the read path for a threshold step: five sigma within dVth,
/// split 0.8 to the cells and 0.6 to the sense amplifier (their squares add to one).
pub fn sigma_budget(dvth: f64) -> (f64, f64, f64) {
    let total = dvth / 5.0;
    (total, 0.8 * total, 0.6 * total)
}

/// Smallest FG device area for a CG-referred pair sigma: sqrt(2) Avt / sqrt(W L) / alpha.
pub fn fg_area_min(avt_mv_um: f64, sigma_cells_mv: f64, alpha: f64) -> f64 {
    let root = std::f64::consts::SQRT_2 * avt_mv_um / (alpha * sigma_cells_mv);
    root * root
}

/// The characterised (W, L) of least area that reaches `area_min`; of two
/// equal areas the longer one, whose channel is further from the short-channel bins.
pub fn smallest_size(sizes: &[(f64, f64)], area_min: f64) -> Option<(f64, f64)> {
    let mut fit: Vec<(f64, f64)> = sizes.iter().copied().filter(|(w, l)| w * l >= area_min - 1e-9).collect();
    fit.sort_by(|x, y| (x.0 * x.1).total_cmp(&(y.0 * y.1)).then(y.1.total_cmp(&x.1)));
    fit.first().copied()
}

/// CG-referred pair sigma of an FG device area.
pub fn pair_sigma_mv(avt_mv_um: f64, area_um2: f64, alpha: f64) -> f64 {
    std::f64::consts::SQRT_2 * avt_mv_um / area_um2.sqrt() / alpha
}

/// FiCC capacitance that gives alpha against the gate and parasitic load.
pub fn ficc_target_ff(alpha: f64, c_gate_ff: f64, c_par_ff: f64) -> f64 {
    alpha / (1.0 - alpha) * (c_gate_ff + c_par_ff)
}

pub fn alpha_of(c_ficc_ff: f64, c_gate_ff: f64, c_par_ff: f64) -> f64 {
    c_ficc_ff / (c_ficc_ff + c_gate_ff + c_par_ff)
}

/// Mean of a tabulated C(V) from 0 to v, trapezoids. The table must start at
/// 0 V and reach v; nothing is held flat past its ends.
pub fn mean_over(points: &[(f64, f64)], v: f64) -> Result<f64, String> {
    if points.len() < 2 || !(v > 0.0) {
        return Err("gate capacitance needs two bias points and a positive swing".into());
    }
    let mut pts = points.to_vec();
    pts.sort_by(|a, b| a.0.total_cmp(&b.0));
    let (first, last) = (pts[0].0, pts[pts.len() - 1].0);
    if first != 0.0 || v > last {
        return Err(format!(
            "an FG swing of 0 to {:.3} V is outside the characterised gate capacitance, {} to {} V",
            v, first, last
        ));
    }
    let mut area = 0.0;
    for pair in pts.windows(2) {
        let (x0, c0) = pair[0];
        let (x1, c1) = pair[1];
        if x0 >= v {
            break;
        }
        let x_end = x1.min(v);
        let c_end = c0 + (c1 - c0) * (x_end - x0) / (x1 - x0);
        area += 0.5 * (c0 + c_end) * (x_end - x0);
    }
    Ok(area / v)
}

/// Thresholds of the stated charge model at one corner, in V.
#[derive(Clone, Debug)]
pub struct Window {
    pub corner: String,
    pub vdd: f64,
    /// Program: a cell at or above this gate-to-channel voltage becomes +dVth.
    pub program_threshold: f64,
    /// The programmed cell's field (channel at 0 V) and the other cell's (channel at VDD).
    pub written_field: f64,
    pub unwritten_field: f64,
    /// Erase: a source at or above this much over its FG erases the cell.
    pub erase_threshold: f64,
    pub erased_field: f64,
    pub kept_field: f64,
}

/// State of a cell after one pulse of the stated charge model.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum CellState {
    Programmed,
    Erased,
    Kept,
}

impl Window {
    /// Program pulse: at or above the threshold the cell is programmed, at or
    /// below the unwritten cell's field it keeps its charge, and in between the
    /// store has failed.
    pub fn classify_program(&self, field: f64) -> Result<CellState, String> {
        if !field.is_finite() {
            return Err(format!("program field '{}' is not a number", field));
        }
        if field >= self.program_threshold {
            Ok(CellState::Programmed)
        } else if field <= self.unwritten_field {
            Ok(CellState::Kept)
        } else {
            Err(format!(
                "program field {:.4} V lies between the unwritten level {:.4} V and the threshold {:.4} V",
                field, self.unwritten_field, self.program_threshold
            ))
        }
    }

    /// Erase pulse: a source at or above the threshold over its FG erases the cell.
    pub fn classify_erase(&self, field: f64) -> Result<CellState, String> {
        if !field.is_finite() {
            return Err(format!("erase field '{}' is not a number", field));
        }
        Ok(if field >= self.erase_threshold { CellState::Erased } else { CellState::Kept })
    }

    pub fn open(&self) -> bool {
        self.written_field >= self.program_threshold
            && self.unwritten_field < self.program_threshold
            && self.erased_field >= self.erase_threshold
            && self.kept_field < self.erase_threshold
    }
}

/// Program at CG = vstore with one channel at 0 V and the other at VDD; erase
/// with CG and FG near 0 V and the source at VDD; a kept cell in erase sees its
/// source at 0 V and its FG as low as -alpha dVth.
pub fn window(corner: &str, vdd: f64, alpha: f64, vstore: f64, dvth: f64) -> Window {
    let fg_programmed = -alpha * dvth;
    Window {
        corner: corner.to_string(),
        vdd,
        program_threshold: PROGRAM_SHARE * alpha * vstore,
        written_field: alpha * vstore + fg_programmed.min(0.0),
        unwritten_field: alpha * vstore - vdd,
        erase_threshold: ERASE_SHARE * vdd,
        erased_field: vdd - 0.0,
        kept_field: 0.0 - fg_programmed,
    }
}

/// A device that is off in idle, with its count over the register.
#[derive(Clone, Debug)]
pub struct Leaker {
    pub role: &'static str,
    pub device: &'static str,
    pub w: f64,
    pub l: f64,
    pub count: usize,
    pub ioff_pa: f64,
}

impl Leaker {
    pub fn total_na(&self) -> f64 {
        self.ioff_pa * self.count as f64 * 1e-3
    }
}

pub fn leakage_na(list: &[Leaker]) -> f64 {
    list.iter().map(|l| l.total_na()).sum()
}

/// Role of a periphery device in the idle sum, from its name in nvsense.
pub fn periphery_role(name: &str, model: MosModel) -> Option<&'static str> {
    let pmos = matches!(model, MosModel::Pfet1v8 | MosModel::Pfet1v8Hvt);
    Some(match (name.get(..2)?, pmos) {
        ("MP", true) => "precharge",
        ("MI", false) => "sense input",
        ("MT", false) => "sense tail",
        ("MX", false) => "sense cross, n",
        ("ML", true) => "sense cross, p",
        ("MR", true) => "sense reset",
        (first, false) if first.starts_with(['I', 'G']) => "logic, n",
        (first, true) if first.starts_with(['I', 'G']) => "logic, p",
        _ => return None,
    })
}

fn device_name(model: MosModel) -> &'static str {
    match model {
        MosModel::Nfet5v => "nfet_g5v0d10v5",
        MosModel::Nfet1v8 => "nfet_01v8",
        MosModel::Pfet1v8 => "pfet_01v8",
        MosModel::Pfet1v8Hvt => "pfet_01v8_hvt",
    }
}

/// Every periphery device of nvsense, counted off with the full supply `vdd`
/// across it, since each is off in some idle state. This bounds the periphery's
/// share of the idle current. One row per role and size.
pub fn periphery_leakers(facts: &Facts, sizes: &SenseSizes, bits: usize, vdd: f64) -> Result<Vec<Leaker>, String> {
    let mut out: Vec<Leaker> = Vec::new();
    for Device::Mos(m) in &sense_schematic(sizes).devices {
        // A gate capacitor has its drain on its source, so no channel current.
        if m.drain == m.source {
            continue;
        }
        let role = periphery_role(&m.name, m.model).ok_or_else(|| format!("nvsense device {} has no leakage role", m.name))?;
        let device = device_name(m.model);
        let (w, l) = (m.w as f64 / 1e3, m.l as f64 / 1e3);
        let count = m.fingers as usize * bits;
        match out.iter_mut().find(|x| x.role == role && x.device == device && x.w == w && x.l == l) {
            Some(row) => row.count += count,
            None => out.push(Leaker { role, device, w, l, count, ioff_pa: facts.ioff(device, w, l, vdd)? }),
        }
    }
    Ok(out)
}

/// Every device of the control block and of the replica slice, counted off
/// with the full supply `vdd` across it, as the periphery rows are. One row
/// per role and size.
pub fn register_leakers(facts: &Facts, thin: MosSize, sizes: &SenseSizes, vdd: f64) -> Result<Vec<Leaker>, String> {
    let mut out: Vec<Leaker> = Vec::new();
    let replica = replica_schematic(thin, sizes);
    let control = control_schematic();
    for (block, sc) in [("replica", &replica), ("control", &control)] {
        for Device::Mos(m) in &sc.devices {
            if m.drain == m.source {
                continue;
            }
            let role = match (block, m.model) {
                ("replica", MosModel::Nfet5v) => "replica, FG",
                ("replica", MosModel::Nfet1v8) => "replica, n",
                ("replica", _) => "replica, p",
                (_, MosModel::Nfet1v8) => "control, n",
                (_, MosModel::Pfet1v8) => "control, p",
                _ => return Err(format!("{} device {} has no leakage role", sc.name, m.name)),
            };
            let device = device_name(m.model);
            let (w, l) = (m.w as f64 / 1e3, m.l as f64 / 1e3);
            let count = m.fingers as usize;
            match out.iter_mut().find(|x| x.role == role && x.device == device && x.w == w && x.l == l) {
                Some(row) => row.count += count,
                None => out.push(Leaker { role, device, w, l, count, ioff_pa: facts.ioff(device, w, l, vdd)? }),
            }
        }
    }
    Ok(out)
}

/// Shortest characterised L at the given W whose summed leakage keeps within
/// the budget at drain level `vds`, for every role of one device type at once.
pub fn shortest_l(facts: &Facts, device: &str, w: f64, per_device_budget_pa: f64, vds: f64) -> Result<(f64, f64), String> {
    let mut ls: Vec<f64> = facts
        .ioff_sizes(device)
        .into_iter()
        .filter(|(wi, _)| (wi - w).abs() < 1e-6)
        .map(|(_, l)| l)
        .collect();
    ls.sort_by(|a, b| a.total_cmp(b));
    for l in &ls {
        let i = facts.ioff(device, w, *l, vds)?;
        if i <= per_device_budget_pa {
            return Ok((*l, i));
        }
    }
    Err(format!(
        "no characterised L of {} at W {} um leaks under {:.1} pA at {}, {:.3} V",
        device, w, per_device_budget_pa, LEAK_CORNER, vds
    ))
}

/// Gate capacitance points of the FG device at its characterised size, (Vgs, fF).
pub fn gate_capacitance(facts: &Facts) -> Result<(Vec<(f64, f64)>, f64), String> {
    let points: Vec<(f64, f64)> = facts
        .rows
        .iter()
        .filter(|r| r.device == FG_DEVICE && r.quantity.starts_with("cgg_vgs"))
        .filter_map(|r| r.quantity.trim_start_matches("cgg_vgs").parse::<f64>().ok().map(|v| (v, r.value)))
        .collect();
    let area = facts
        .rows
        .iter()
        .find(|r| r.device == FG_DEVICE && r.quantity.starts_with("cgg_vgs"))
        .map(|r| r.w_um * r.l_um)
        .ok_or("device table has no gate capacitance of the FG device")?;
    Ok((points, area))
}

/// Every FiCC target that `size` can ask for with an FG device of `area_um2`:
/// the floor and top CG coupling ratios against the least and largest gate capacitance.
pub fn ficc_target_range(facts: &Facts, area_um2: f64) -> Result<(f64, f64), String> {
    let (points, cgg_area) = gate_capacitance(facts)?;
    let scale = area_um2 / cgg_area;
    let least = points.iter().map(|p| p.1).fold(f64::INFINITY, f64::min) * scale;
    let largest = points.iter().map(|p| p.1).fold(f64::NEG_INFINITY, f64::max) * scale;
    Ok((ficc_target_ff(ALPHA_FLOOR, least, C_PAR_FF), ficc_target_ff(ALPHA_MAX, largest, C_PAR_FF)))
}

/// The thin-device lengths that `size` can choose: characterised for both the
/// NMOS and the PMOS at the pair's W, and at least the off-PMOS length.
pub fn thin_lengths(facts: &Facts) -> Vec<f64> {
    let at_w = |device: &str| -> Vec<f64> {
        facts
            .ioff_sizes(device)
            .into_iter()
            .filter(|(w, _)| (w - THIN_W).abs() < 1e-6)
            .map(|(_, l)| l)
            .collect()
    };
    let p = at_w("pfet_01v8");
    let mut out: Vec<f64> = at_w("nfet_01v8")
        .into_iter()
        .filter(|l| *l >= PMOS_OFF_L - 1e-9 && p.iter().any(|q| (q - l).abs() < 1e-6))
        .collect();
    out.sort_by(f64::total_cmp);
    out
}

// ------------------------------------------------------------------------------
// The sizing
// ------------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Request {
    pub bits: usize,
    pub dvth: f64,
    pub vdd: f64,
    pub vcg_read: f64,
}

pub const VCG_WINDOW: f64 = 0.1;
pub const VOV_MIN: f64 = 0.2;
pub const VSTORE: f64 = 5.0;
pub const DVTH_MIN: f64 = 0.05;
/// An already-programmed cell sees alpha (VSTORE - dVth) against the program
/// threshold 0.9 alpha VSTORE, so dVth must stay under 0.1 VSTORE.
pub const DVTH_MAX: f64 = 0.1 * VSTORE;
pub const ALPHA_MARGIN: f64 = 0.03;
/// Shares of alpha x the store level and of VDD at which the stated charge
/// model programs and erases a cell.
pub const PROGRAM_SHARE: f64 = 0.9;
pub const ERASE_SHARE: f64 = 0.9;
/// Least widths of SET and RE in a restore, in ns: those that
/// benches/restore.sp runs at every corner and mismatch sample. A shorter RE
/// can end before CAP and leave every Q at 1.
pub const SET_MIN_NS: f64 = 2.5;
pub const RE_MIN_NS: f64 = 14.0;
pub const ALPHA_FLOOR: f64 = 0.90;
pub const ALPHA_MAX: f64 = 0.97;
pub const C_PAR_FF: f64 = 0.5;
pub const THIN_W: f64 = 0.42;
pub const IDLE_TARGET_NA: f64 = 25.0;
pub const PMOS_OFF_L: f64 = 0.5;
/// Supply range of a request, where the 1.8 V devices are characterised.
pub const VDD_RANGE: (f64, f64) = (1.62, 1.98);

#[derive(Clone, Debug)]
pub struct Sizing {
    pub request: Request,
    pub vth_worst: (String, f64),
    pub alpha_min: f64,
    pub alpha: f64,
    pub sigma_total_mv: f64,
    pub sigma_cells_mv: f64,
    pub sigma_sense_mv: f64,
    pub avt_mv_um: f64,
    pub fg_area_min: f64,
    pub fg_w: f64,
    pub fg_l: f64,
    pub pair_sigma_mv: f64,
    pub c_gate_ff: f64,
    pub c_ficc_target_ff: f64,
    pub windows: Vec<Window>,
    /// Supply of the leakage corner, at which every off current is taken.
    pub leak_vdd: f64,
    pub leakers: Vec<Leaker>,
    pub assumptions: Vec<Assumption>,
}

impl Sizing {
    /// Length of the pair's thin devices, that of its read gate.
    pub fn thin_l(&self) -> Result<f64, String> {
        self.leakers
            .iter()
            .find(|l| l.role == "read gate")
            .map(|l| l.l)
            .ok_or_else(|| "the sizing has no read gate".to_string())
    }
}

impl Request {
    pub fn check(&self) -> Result<(), String> {
        if self.bits == 0 || self.bits > 64 {
            return Err(format!("--bits {} is outside 1 to 64", self.bits));
        }
        if !(self.dvth >= DVTH_MIN && self.dvth < DVTH_MAX) {
            return Err(format!(
                "--dvth {} V is outside {} to {} V: the mismatch equation's device sizes end at the low side, and at {} V a programmed cell reaches the program threshold exactly",
                self.dvth, DVTH_MIN, DVTH_MAX, DVTH_MAX
            ));
        }
        if !(self.vdd >= 1.62 && self.vdd <= 1.98) {
            return Err(format!(
                "--vdd {} V is outside 1.62 to 1.98 V, where the 1.8 V devices are characterised",
                self.vdd
            ));
        }
        if !(self.vcg_read > VCG_WINDOW && self.vcg_read <= 3.0) {
            return Err(format!("--vcg-read {} V is outside 0.1 to 3.0 V", self.vcg_read));
        }
        Ok(())
    }
}

pub fn size(facts: &Facts, spec: &Spec, request: &Request) -> Result<Sizing, String> {
    request.check()?;
    let mut a = Vec::new();
    let src = facts::SOURCE;

    // CG coupling ratio
    let vth_rows: Vec<(String, f64)> = facts
        .sizes("vth", FG_DEVICE)
        .iter()
        .flat_map(|(w, l)| facts.corners("vth", FG_DEVICE, *w, *l))
        .collect();
    let vth_worst = worst(&vth_rows).cloned().ok_or("device table has no threshold of the FG device")?;
    let vcg_min = request.vcg_read - VCG_WINDOW;
    assume(&mut a, "Vth of the FG device, worst corner", format!("{:.3} V at {}", vth_worst.1, vth_worst.0), src);
    assume(&mut a, "Lowest CG read level", format!("{:.2} V", vcg_min), "read level less the 0.1 V half-window of the CG switch");
    assume(&mut a, "Least overdrive of the erased cell", format!("{:.2} V", VOV_MIN), "stated assumption");
    let alpha_min = alpha_min(vth_worst.1, VOV_MIN, vcg_min)?;
    let alpha = design_alpha(alpha_min, vcg_min)?;
    assume(
        &mut a,
        "Design CG coupling ratio",
        format!("{:.2}", alpha),
        "0.03 over the least, at least 0.90 and at most 0.97 (stated assumption)",
    );

    // FG device area
    let (sigma_total, sigma_cells, sigma_sense) = sigma_budget(request.dvth);
    assume(
        &mut a,
        "Read-path sigma, cells and sense amplifier",
        format!("{:.1}, {:.1} and {:.1} mV", sigma_total * 1e3, sigma_cells * 1e3, sigma_sense * 1e3),
        "five sigma within dVth, split 0.8 and 0.6 (stated assumption)",
    );
    let avt_rows = facts.corners("avt", FG_DEVICE, 1.0, 0.8);
    let avt = avt_rows.first().map(|r| r.1).ok_or("device table has no Avt of the FG device")?;
    assume(&mut a, "Matching constant Avt of the FG device", format!("{:.2} mV um", avt), src);
    let area_min = fg_area_min(avt, sigma_cells * 1e3, alpha);
    let (fg_w, fg_l) = smallest_size(&facts.ioff_sizes(FG_DEVICE), area_min)
        .ok_or_else(|| format!("no characterised FG device size reaches W L = {:.3} um2", area_min))?;
    let pair_sigma = pair_sigma_mv(avt, fg_w * fg_l, alpha);

    // FiCC
    let (cgg, cgg_size) = gate_capacitance(facts)?;
    let fg_swing = alpha * request.vcg_read;
    let c_gate = mean_over(&cgg, fg_swing)? * fg_w * fg_l / cgg_size;
    assume(
        &mut a,
        "Gate capacitance of the FG device",
        format!("{:.3} fF, mean over 0 to {:.2} V", c_gate, fg_swing),
        src,
    );
    assume(&mut a, "FG parasitic capacitance but to CG", format!("{:.2} fF", C_PAR_FF), "extraction of ficc, rounded up (stated assumption)");
    let c_target = ficc_target_ff(alpha, c_gate, C_PAR_FF);

    // Program and erase thresholds
    assume(&mut a, "Store CG level", format!("{:.1} V", VSTORE), "stated assumption of the charge model");
    let nominal = spec.nominal_vdd();
    assume(
        &mut a,
        "Corners, supply over the tt supply",
        format!("{} corners, tt {:.2} V", spec.corners.len(), nominal),
        spec::LIMITS,
    );
    let windows: Vec<Window> = spec
        .corners
        .iter()
        .map(|c| window(&c.name, request.vdd * c.vdd / nominal, alpha, VSTORE, request.dvth))
        .collect();
    if let Some(shut) = windows.iter().find(|w| !w.open()) {
        return Err(format!("the program and erase window is shut at {}: {:?}", shut.corner, shut));
    }

    // Idle leakage
    let leak_vdd = request.vdd * spec.corner(LEAK_CORNER)?.vdd / nominal;
    let budget_pa = IDLE_TARGET_NA * 1e3 / (request.bits as f64 * 12.0);
    assume(&mut a, "Idle current target", format!("{:.0} nA", IDLE_TARGET_NA), "half the 50 nA limit");
    // The pair draws every thin device at one length, so the longest of the
    // NMOS and PMOS choices, and at least 0.5 um for the PMOS, sets it.
    let (ln, _) = shortest_l(facts, "nfet_01v8", THIN_W, budget_pa, leak_vdd)?;
    let (lp, _) = shortest_l(facts, "pfet_01v8", THIN_W, budget_pa, leak_vdd)?;
    let thin_l = ln.max(lp).max(PMOS_OFF_L);
    let (ln, lp) = (thin_l, thin_l);
    let in_ = facts.ioff("nfet_01v8", THIN_W, ln, leak_vdd)?;
    let ip = facts.ioff("pfet_01v8", THIN_W, lp, leak_vdd)?;
    let ifg = facts.ioff(FG_DEVICE, fg_w, fg_l, leak_vdd)?;
    let bits = request.bits;
    let leakers = vec![
        Leaker { role: "FG transistor", device: FG_DEVICE, w: fg_w, l: fg_l, count: 2 * bits, ioff_pa: ifg },
        Leaker { role: "write gate, n", device: "nfet_01v8", w: THIN_W, l: ln, count: 2 * bits, ioff_pa: in_ },
        Leaker { role: "write gate, p", device: "pfet_01v8", w: THIN_W, l: lp, count: 2 * bits, ioff_pa: ip },
        Leaker { role: "source gate, n", device: "nfet_01v8", w: THIN_W, l: ln, count: 2 * bits, ioff_pa: in_ },
        Leaker { role: "source gate, p", device: "pfet_01v8", w: THIN_W, l: lp, count: 2 * bits, ioff_pa: ip },
        Leaker { role: "read gate", device: "nfet_01v8", w: THIN_W, l: ln, count: 2 * bits, ioff_pa: in_ },
    ];
    assume(
        &mut a,
        &format!("Off current of each device, ff, 85 C, {:.3} V", leak_vdd),
        "per W and L, see the leakage table".into(),
        "src/size/sky130a_devices.tsv, log-linear in Vds between its drain levels",
    );
    assume(&mut a, "Off PMOS length", format!("at least {} um", PMOS_OFF_L), "every PMOS off in idle is hvt or at least 0.5 um long");
    assume(&mut a, "Thin device W and L in the pair", format!("{} and {} um", THIN_W, thin_l), "one length for every thin device, the longest chosen");

    Ok(Sizing {
        request: request.clone(),
        vth_worst,
        alpha_min,
        alpha,
        sigma_total_mv: sigma_total * 1e3,
        sigma_cells_mv: sigma_cells * 1e3,
        sigma_sense_mv: sigma_sense * 1e3,
        avt_mv_um: avt,
        fg_area_min: area_min,
        fg_w,
        fg_l,
        pair_sigma_mv: pair_sigma,
        c_gate_ff: c_gate,
        c_ficc_target_ff: c_target,
        windows,
        leak_vdd,
        leakers,
        assumptions: a,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn alpha_from_the_plan() {
        let a = alpha_min(0.91, 0.2, 1.3).unwrap();
        assert!((a - 0.8538).abs() < 1e-3);
        assert!((design_alpha(a, 1.3).unwrap() - 0.90).abs() < 1e-12);
        assert!(alpha_min(0.91, 0.2, 0.0).is_err());
        assert!(alpha_min(0.91, 0.2, f64::NAN).is_err());
    }

    #[test]
    fn design_alpha_held_to_the_bound() {
        assert!((design_alpha(0.94, 1.2).unwrap() - 0.97).abs() < 1e-12);
        assert!((design_alpha(0.9301, 1.2).unwrap() - 0.97).abs() < 1e-12);
        assert!(design_alpha(0.9401, 1.2).is_err());
        assert!(design_alpha(0.95, 1.2).is_err());
        assert!(design_alpha(f64::NAN, 1.2).is_err());
        assert!((design_alpha(0.5, 3.0).unwrap() - ALPHA_FLOOR).abs() < 1e-12);
    }

    #[test]
    fn smallest_size_in_both_orders() {
        let small_first = [(0.42, 0.5), (1.0, 0.8), (2.0, 1.0)];
        let large_first = [(2.0, 1.0), (1.0, 0.8), (0.42, 0.5)];
        assert_eq!(smallest_size(&small_first, 0.68), Some((1.0, 0.8)));
        assert_eq!(smallest_size(&large_first, 0.68), Some((1.0, 0.8)));
        assert_eq!(smallest_size(&small_first, 0.80), Some((1.0, 0.8)));
        assert_eq!(smallest_size(&large_first, 0.80), Some((1.0, 0.8)));
        assert_eq!(smallest_size(&small_first, 0.80 + 1e-6), Some((2.0, 1.0)));
        assert_eq!(smallest_size(&large_first, 0.80 + 1e-6), Some((2.0, 1.0)));
        assert_eq!(smallest_size(&large_first, 2.01), None);
        let tie_long_first = [(1.0, 0.5), (0.5, 1.0)];
        let tie_long_last = [(0.5, 1.0), (1.0, 0.5)];
        assert_eq!(smallest_size(&tie_long_first, 0.5), Some((0.5, 1.0)));
        assert_eq!(smallest_size(&tie_long_last, 0.5), Some((0.5, 1.0)));
    }

    #[test]
    fn area_from_the_plan() {
        let (total, cells, sense) = sigma_budget(0.1);
        assert!((total - 0.020).abs() < 1e-12);
        assert!((cells - 0.016).abs() < 1e-12);
        assert!((sense - 0.012).abs() < 1e-12);
        let area = fg_area_min(8.2, 16.0, 0.9);
        assert!((area - 0.6485).abs() < 1e-3, "{}", area);
        assert!(pair_sigma_mv(8.2, area, 0.9) <= 16.0 + 1e-9);
        assert!(pair_sigma_mv(8.2, area * 0.99, 0.9) > 16.0);
    }

    #[test]
    fn ficc_from_the_plan() {
        let c = ficc_target_ff(0.9, 2.5, 0.5);
        assert!((c - 27.0).abs() < 1e-9);
        assert!((alpha_of(c, 2.5, 0.5) - 0.9).abs() < 1e-12);
    }

    #[test]
    fn worst_in_both_orders() {
        let a = vec![("ss_cold".to_string(), 0.91), ("tt".to_string(), 0.75)];
        let b = vec![("tt".to_string(), 0.75), ("ss_cold".to_string(), 0.91)];
        assert_eq!(worst(&a).unwrap().0, "ss_cold");
        assert_eq!(worst(&b).unwrap().0, "ss_cold");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn mean_of_a_ramp() {
        let pts = [(0.0, 1.0), (1.0, 3.0), (2.0, 3.0)];
        assert!((mean_over(&pts, 1.0).unwrap() - 2.0).abs() < 1e-12);
        assert!((mean_over(&pts, 2.0).unwrap() - 2.5).abs() < 1e-12);
        assert!((mean_over(&pts, 0.5).unwrap() - 1.5).abs() < 1e-12);
        assert!(mean_over(&pts[..1], 1.0).is_err());
        assert!(mean_over(&pts, 0.0).is_err());
        assert!(mean_over(&pts, f64::NAN).is_err());
    }

    #[test]
    fn mean_refuses_a_swing_past_the_table() {
        let pts = [(0.0, 1.0), (1.0, 3.0), (1.3, 3.0)];
        assert!(mean_over(&pts, 1.3).is_ok());
        assert!(mean_over(&pts, 1.3 + 1e-9).is_err());
        assert!(mean_over(&pts, 2.7).is_err());
        let late = [(0.5, 2.0), (1.3, 3.0)];
        assert!(mean_over(&late, 1.0).is_err());
    }

    #[test]
    fn committed_gate_capacitance_covers_every_swing() {
        let facts = Facts::sky130a().unwrap();
        let cgg: Vec<(f64, f64)> = facts
            .rows
            .iter()
            .filter(|r| r.device == FG_DEVICE)
            .filter_map(|r| r.quantity.strip_prefix("cgg_vgs").and_then(|v| v.parse().ok()).map(|v| (v, r.value)))
            .collect();
        assert!(mean_over(&cgg, 3.0).is_ok());
    }

    /// Requests at the ends and the middle of every accepted range.
    fn accepted_requests() -> Vec<Request> {
        let mut out = Vec::new();
        for dvth in [0.06, 0.1, 0.499] {
            for vdd in [1.62, 1.8, 1.98] {
                for vcg_read in [1.31, 1.4, 3.0] {
                    out.push(Request { bits: 8, dvth, vdd, vcg_read });
                }
            }
        }
        out
    }

    #[test]
    fn window_open_for_every_accepted_request() {
        let facts = Facts::sky130a().unwrap();
        let spec = Spec::read(&spec::limits_path()).unwrap();
        for r in accepted_requests() {
            let s = size(&facts, &spec, &r).unwrap();
            assert_eq!(s.windows.len(), spec.corners.len());
            for w in &s.windows {
                assert!(w.open(), "{:?} {:?}", r, w);
            }
        }
    }

    #[test]
    fn classifier_just_inside_and_just_past_each_threshold() {
        let facts = Facts::sky130a().unwrap();
        let spec = Spec::read(&spec::limits_path()).unwrap();
        let step = 1e-6;
        for r in accepted_requests() {
            let s = size(&facts, &spec, &r).unwrap();
            for w in &s.windows {
                use CellState::*;
                assert_eq!(w.classify_program(w.program_threshold).unwrap(), Programmed);
                assert_eq!(w.classify_program(w.written_field).unwrap(), Programmed, "{:?}", w);
                assert!(w.classify_program(w.program_threshold - step).is_err());
                assert_eq!(w.classify_program(w.unwritten_field).unwrap(), Kept);
                assert!(w.classify_program(w.unwritten_field + step).is_err());
                assert_eq!(w.classify_erase(w.erase_threshold).unwrap(), Erased);
                assert_eq!(w.classify_erase(w.erased_field).unwrap(), Erased);
                assert_eq!(w.classify_erase(w.erase_threshold - step).unwrap(), Kept);
                assert_eq!(w.classify_erase(w.kept_field).unwrap(), Kept);
                assert!(w.classify_program(f64::NAN).is_err());
                assert!(w.classify_erase(f64::NAN).is_err());
            }
        }
    }

    #[test]
    fn window_just_open_and_just_shut() {
        let w = window("tt", 1.8, 0.9, 5.0, 0.1);
        assert!(w.open());
        assert!((w.program_threshold - 4.05).abs() < 1e-12);
        assert!((w.unwritten_field - 2.7).abs() < 1e-12);
        // The unwritten cell reaches the program threshold when VDD falls to alpha x 0.5 V.
        let shut = window("low", 0.45 - 1e-9, 0.9, 5.0, 0.1);
        assert!(!shut.open());
        let edge = window("low", 0.45 + 1e-6, 0.9, 5.0, 0.1);
        assert!(edge.open());
    }

    #[test]
    fn every_accepted_request_lies_in_the_emit_ranges() {
        let facts = Facts::sky130a().unwrap();
        let spec = Spec::read(&spec::limits_path()).unwrap();
        let (least, largest) = ficc_target_range(&facts, 0.8).unwrap();
        let lengths = thin_lengths(&facts);
        assert!(!lengths.is_empty());
        assert!(lengths.iter().all(|l| *l >= PMOS_OFF_L));
        // The FiCC cells draw the FG device at W 1 um, L 0.8 um alone.
        let mut drawn = 0;
        for r in accepted_requests() {
            let s = size(&facts, &spec, &r).unwrap();
            if (s.fg_w * s.fg_l - 0.8).abs() > 1e-9 {
                continue;
            }
            drawn += 1;
            let c = s.c_ficc_target_ff;
            assert!(c >= least && c <= largest, "{} not in {} to {}", c, least, largest);
            let thin = s.leakers.iter().find(|l| l.role == "read gate").unwrap().l;
            assert!(lengths.iter().any(|l| (l - thin).abs() < 1e-9), "{}", thin);
        }
        assert!(drawn >= 3, "{} requests size to the drawn FG device", drawn);
    }

    #[test]
    fn shortest_length_under_the_budget() {
        let table = "ioff_vds1.70\tnfet_01v8\t0.42\t0.5\tff_hot\t6.0\tpA\n\
ioff_vds1.89\tnfet_01v8\t0.42\t0.5\tff_hot\t6.5\tpA\n\
ioff_vds1.70\tnfet_01v8\t0.42\t0.15\tff_hot\t13.0\tpA\n\
ioff_vds1.89\tnfet_01v8\t0.42\t0.15\tff_hot\t14.2\tpA\n\
ioff_vds1.70\tnfet_01v8\t0.42\t1.0\tff_hot\t8.0\tpA\n\
ioff_vds1.89\tnfet_01v8\t0.42\t1.0\tff_hot\t9.0\tpA\n";
        let facts = Facts::parse(table).unwrap();
        assert_eq!(shortest_l(&facts, "nfet_01v8", 0.42, 14.2, 1.89).unwrap(), (0.15, 14.2));
        assert_eq!(shortest_l(&facts, "nfet_01v8", 0.42, 14.19, 1.89).unwrap(), (0.5, 6.5));
        assert_eq!(shortest_l(&facts, "nfet_01v8", 0.42, 13.0, 1.70).unwrap(), (0.15, 13.0));
        assert!(shortest_l(&facts, "nfet_01v8", 0.42, 6.49, 1.89).is_err());
        assert!(shortest_l(&facts, "nfet_01v8", 1.0, 100.0, 1.89).is_err());
        assert!(shortest_l(&facts, "nfet_01v8", 0.42, 100.0, 1.95).is_err());
    }

    #[test]
    fn every_periphery_device_counted_at_its_size() {
        let facts = Facts::sky130a().unwrap();
        let sizes = read::sense_sizes(0.55, 0.5);
        let rows = periphery_leakers(&facts, &sizes, 8, 1.89).unwrap();
        // Every device but the two bitline gate capacitors
        let per_bit = sense_schematic(&sizes).devices.len() - 2;
        assert_eq!(per_bit, 34);
        assert_eq!(rows.iter().map(|r| r.count).sum::<usize>(), 8 * per_bit);
        let row = |role: &str| rows.iter().find(|r| r.role == role).unwrap_or_else(|| panic!("{} missing", role));
        assert_eq!((row("precharge").count, row("precharge").w, row("precharge").l), (24, 0.42, 0.5));
        assert_eq!((row("sense input").w, row("sense input").l, row("sense input").count), (0.55, 0.5, 16));
        assert_eq!((row("sense tail").w, row("sense tail").l), (1.0, 0.15));
        assert_eq!(row("logic, n").count, 8 * 10);
        assert_eq!(row("logic, p").count, 8 * 10);
        for r in &rows {
            assert_eq!(r.ioff_pa, facts.ioff(r.device, r.w, r.l, 1.89).unwrap());
        }
    }

    #[test]
    fn every_control_and_replica_device_counted_at_its_size() {
        let facts = Facts::sky130a().unwrap();
        let sizes = read::sense_sizes(0.55, 0.5);
        let thin = MosSize { w: 420, l: 500, fingers: 1 };
        let rows = register_leakers(&facts, thin, &sizes, 1.89).unwrap();
        let count = |prefix: &str| rows.iter().filter(|r| r.role.starts_with(prefix)).map(|r| r.count).sum::<usize>();
        assert_eq!(count("control"), control_schematic().devices.len());
        // The replica slice but its two gate capacitors
        assert_eq!(count("replica"), replica_schematic(thin, &sizes).devices.len() - 2);
        assert_eq!(count("replica, FG"), 2);
        let widest = rows.iter().filter(|r| r.role == "control, p").map(|r| r.w).fold(0.0, f64::max);
        assert_eq!(widest, 12.0);
        for r in &rows {
            assert_eq!(r.ioff_pa, facts.ioff(r.device, r.w, r.l, 1.89).unwrap());
        }
        let total: f64 = leakage_na(&rows);
        assert!(total > 0.0 && total < IDLE_TARGET_NA, "{}", total);
    }

    #[test]
    fn control_size_without_an_off_current_fails() {
        let mut facts = Facts::sky130a().unwrap();
        facts.rows.retain(|r| !(r.device == "pfet_01v8" && (r.w_um - 12.0).abs() < 1e-9));
        let thin = MosSize { w: 420, l: 500, fingers: 1 };
        let error = register_leakers(&facts, thin, &read::sense_sizes(0.55, 0.5), 1.89).unwrap_err();
        assert!(error.contains("W 12 um"), "{}", error);
    }

    #[test]
    fn periphery_size_without_an_off_current_fails() {
        let facts = Facts::sky130a().unwrap();
        let wide_tail = SenseSizes { tail: crate::device::MosSize { w: 5000, l: 150, fingers: 1 }, ..SenseSizes::default() };
        assert!(periphery_leakers(&facts, &wide_tail, 8, 1.89).unwrap_err().contains("W 5 um"));
        assert!(periphery_leakers(&facts, &SenseSizes::default(), 8, 2.5).is_err());
    }

    #[test]
    fn periphery_roles() {
        assert_eq!(periphery_role("MPE", MosModel::Pfet1v8), Some("precharge"));
        assert_eq!(periphery_role("MIB", MosModel::Nfet1v8), Some("sense input"));
        assert_eq!(periphery_role("GQPB", MosModel::Pfet1v8), Some("logic, p"));
        assert_eq!(periphery_role("IDN", MosModel::Nfet1v8), Some("logic, n"));
        assert_eq!(periphery_role("MPA", MosModel::Nfet1v8), None);
        assert_eq!(periphery_role("XQ", MosModel::Nfet1v8), None);
        assert_eq!(periphery_role("M", MosModel::Nfet1v8), None);
    }

    #[test]
    fn leakage_adds_each_device_at_its_count() {
        let list = [
            Leaker { role: "a", device: "nfet_01v8", w: 0.42, l: 0.5, count: 16, ioff_pa: 6.5 },
            Leaker { role: "b", device: "pfet_01v8", w: 0.42, l: 0.5, count: 8, ioff_pa: 2.5 },
        ];
        assert!((leakage_na(&list) - (16.0 * 6.5 + 8.0 * 2.5) * 1e-3).abs() < 1e-12);
    }

    #[test]
    fn requests_out_of_range() {
        let good = Request { bits: 8, dvth: 0.1, vdd: 1.8, vcg_read: 1.4 };
        assert!(good.check().is_ok());
        for bad in [
            Request { dvth: 0.049, ..good.clone() },
            Request { dvth: 0.51, ..good.clone() },
            Request { dvth: 0.5, ..good.clone() },
            Request { vdd: 1.61, ..good.clone() },
            Request { vdd: 1.99, ..good.clone() },
            Request { bits: 0, ..good.clone() },
            Request { vcg_read: 0.1, ..good.clone() },
            Request { vcg_read: 3.0001, ..good.clone() },
            Request { bits: 65, ..good.clone() },
            Request { dvth: f64::NAN, ..good.clone() },
        ] {
            assert!(bad.check().is_err(), "{:?}", bad);
        }
    }
}
