// ------------------------------------------------------------------------------
// size/read.rs : read currents, bitline window and read-path offset
// ------------------------------------------------------------------------------

use std::f64::consts::SQRT_2;

use super::facts::{self, Facts};
use super::spec::Spec;
use super::{Assumption, Sizing, THIN_W};
use crate::cells::slice::SenseSizes;
use crate::device::MosSize;
use crate::geom::{to_um, um};

/// Device name of the read stack rows, sized by its FG device.
pub const STACK: &str = "read_stack";
pub const STACK_FG: (f64, f64) = (1.0, 0.8);
/// Read and source gates of the stack, W and L in um.
pub const STACK_THIN: (f64, f64) = (0.42, 0.5);

/// Wiring capacitance of each bitline until the slice is drawn.
pub const WIRE_ESTIMATE_FF: f64 = 3.0;
pub const WIRE_SOURCE: &str = "estimate until the slice is drawn";

/// Device groups on one bitline, as the characterisation names them, and
/// the prefix of their rows, which carry the fall under the supply.
pub const BITLINE_GROUPS: [&str; 4] = ["bitline_read", "bitline_precharge", "bitline_capacitor", "bitline_sense"];
pub const BITLINE_PREFIX: &str = "cbl_drop";

/// SAE point: the fast bitline this far below its precharge level. The
/// differential grows with the fall, and at this fall the fast bitline still
/// stands above the headroom level of the gate-input latch at every corner.
pub const SAE_DROP_V: f64 = 0.6;
/// The gate-input sense amplifier keeps headroom while the fast bitline stays
/// this far above the threshold of its input pair.
pub const HEADROOM_MARGIN_V: f64 = 0.2;
pub const SENSE_DEVICE: &str = "nfet_01v8";
pub const SENSE_L: f64 = 0.5;
/// The input pair's threshold is characterised at this size at every corner.
pub const SENSE_VTH_SIZE: (f64, f64) = (1.0, 0.5);

pub const STEP_NS: f64 = 0.001;
pub const MAX_STEPS: usize = 200_000;
/// Threshold step of the bitline gain, each side of zero.
pub const GAIN_STEP_V: f64 = 0.005;
/// The discharge that looks for the largest differential stops this far above
/// the lowest level that both tables hold, so that no Runge-Kutta stage of its
/// last step falls outside them.
pub const DEEP_MARGIN_V: f64 = 0.05;

/// Device group of the replica detector on the replica's bitline.
pub const DETECT_GROUP: &str = "bitline_detect";

// ------------------------------------------------------------------------------
// Read current table
// ------------------------------------------------------------------------------

/// Read current of one stack at one corner on a grid of V_FG and V_BL, in uA.
#[derive(Clone, Debug)]
pub struct ReadTable {
    pub corner: String,
    fg: Vec<f64>,
    bl: Vec<f64>,
    /// Row per bitline level, column per FG level.
    current: Vec<Vec<f64>>,
}

pub(crate) fn ascending(axis: &[f64]) -> bool {
    axis.len() >= 2 && axis.windows(2).all(|p| p[0] < p[1]) && axis.iter().all(|v| v.is_finite())
}

/// Index i and share t with axis[i] <= x <= axis[i + 1].
pub(crate) fn bracket(axis: &[f64], x: f64) -> Option<(usize, f64)> {
    if !(x >= axis[0] && x <= axis[axis.len() - 1]) {
        return None;
    }
    let i = axis.windows(2).position(|p| x <= p[1])?;
    Some((i, (x - axis[i]) / (axis[i + 1] - axis[i])))
}

fn level_of(quantity: &str) -> Option<(f64, f64)> {
    let (fg, bl) = quantity.strip_prefix("iread_fg")?.split_once("_bl")?;
    Some((fg.parse().ok()?, bl.parse().ok()?))
}

impl ReadTable {
    pub fn new(corner: &str, fg: Vec<f64>, bl: Vec<f64>, current: Vec<Vec<f64>>) -> Result<ReadTable, String> {
        if !ascending(&fg) || !ascending(&bl) {
            return Err(format!("read current at {}: each axis needs two ascending levels", corner));
        }
        if current.len() != bl.len() || current.iter().any(|row| row.len() != fg.len()) {
            return Err(format!("read current at {}: the grid is not {} by {}", corner, bl.len(), fg.len()));
        }
        if let Some(bad) = current.iter().flatten().find(|i| !(i.is_finite() && **i > 0.0)) {
            return Err(format!("read current at {}: {} uA is not above zero", corner, bad));
        }
        Ok(ReadTable { corner: corner.to_string(), fg, bl, current })
    }

    /// The iread rows of the stack at one corner, which must fill the grid.
    pub fn from_facts(facts: &Facts, corner: &str) -> Result<ReadTable, String> {
        let mut points = Vec::new();
        for r in facts.rows.iter().filter(|r| r.device == STACK && r.corner == corner && r.quantity.starts_with("iread_")) {
            let (fg, bl) = level_of(&r.quantity).ok_or_else(|| format!("device table: '{}' names no read point", r.quantity))?;
            if (r.w_um - STACK_FG.0).abs() > 1e-6 || (r.l_um - STACK_FG.1).abs() > 1e-6 {
                return Err(format!("device table: {} at W {} um, L {} um is not the drawn stack", r.quantity, r.w_um, r.l_um));
            }
            points.push((fg, bl, r.value));
        }
        if points.is_empty() {
            return Err(format!("device table has no read current of the stack at {}", corner));
        }
        let axis = |pick: fn(&(f64, f64, f64)) -> f64| {
            let mut v: Vec<f64> = points.iter().map(pick).collect();
            v.sort_by(f64::total_cmp);
            v.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            v
        };
        let (fg, bl) = (axis(|p| p.0), axis(|p| p.1));
        let mut current = vec![vec![f64::NAN; fg.len()]; bl.len()];
        for (x, y, value) in &points {
            let i = fg.iter().position(|v| (v - x).abs() < 1e-9).expect("on the axis");
            let j = bl.iter().position(|v| (v - y).abs() < 1e-9).expect("on the axis");
            if !current[j][i].is_nan() {
                return Err(format!("device table: two read currents at {} for V_FG {}, V_BL {}", corner, x, y));
            }
            current[j][i] = *value;
        }
        for (j, row) in current.iter().enumerate() {
            if let Some(i) = row.iter().position(|v| v.is_nan()) {
                return Err(format!("device table has no read current at {} for V_FG {}, V_BL {}", corner, fg[i], bl[j]));
            }
        }
        ReadTable::new(corner, fg, bl, current)
    }

    /// Current at (V_FG, V_BL): log-linear in V_FG, linear in V_BL. Nothing is
    /// taken past the grid.
    pub fn current(&self, fg: f64, bl: f64) -> Result<f64, String> {
        let outside = || {
            format!(
                "read point V_FG {:.4} V, V_BL {:.4} V at {} is outside the characterised {} to {} V and {} to {} V",
                fg,
                bl,
                self.corner,
                self.fg[0],
                self.fg[self.fg.len() - 1],
                self.bl[0],
                self.bl[self.bl.len() - 1]
            )
        };
        let (i, s) = bracket(&self.fg, fg).ok_or_else(outside)?;
        let (j, t) = bracket(&self.bl, bl).ok_or_else(outside)?;
        let along = |row: &[f64]| (row[i].ln() + s * (row[i + 1].ln() - row[i].ln())).exp();
        let low = along(&self.current[j]);
        let high = along(&self.current[j + 1]);
        Ok(low + t * (high - low))
    }

    pub fn bl_floor(&self) -> f64 {
        self.bl[0]
    }
}

// ------------------------------------------------------------------------------
// Bitline capacitance
// ------------------------------------------------------------------------------

/// W and L in um at which each device group of BITLINE_GROUPS hangs on a
/// bitline of the slice. The gate capacitor's W is the sum of its fingers.
pub fn bitline_sizes(sizes: &SenseSizes) -> [(&'static str, f64, f64); 4] {
    let drawn = |m: MosSize| (to_um(m.w * m.fingers as i64), to_um(m.l));
    let (precharge, capacitor, sense) = (drawn(sizes.precharge), drawn(sizes.bitline_cap), drawn(sizes.input));
    [
        (BITLINE_GROUPS[0], STACK_THIN.0, STACK_THIN.1),
        (BITLINE_GROUPS[1], precharge.0, precharge.1),
        (BITLINE_GROUPS[2], capacitor.0, capacitor.1),
        (BITLINE_GROUPS[3], sense.0, sense.1),
    ]
}

/// Capacitance of one bitline at one corner: the device groups on it against
/// the bitline level, and the wiring, which does not depend on the level.
#[derive(Clone, Debug)]
pub struct BitlineCap {
    pub corner: String,
    pub wire_ff: f64,
    /// Bitline levels, ascending, in V.
    levels: Vec<f64>,
    /// Capacitance of each device group at each level, in fF.
    groups: Vec<Vec<f64>>,
}

impl BitlineCap {
    pub fn new(corner: &str, levels: Vec<f64>, groups: Vec<Vec<f64>>, wire_ff: f64) -> Result<BitlineCap, String> {
        if !ascending(&levels) {
            return Err(format!("bitline capacitance at {}: the levels must be two or more, ascending", corner));
        }
        if groups.is_empty() || groups.iter().any(|g| g.len() != levels.len()) {
            return Err(format!("bitline capacitance at {}: every device group needs one value per level", corner));
        }
        if let Some(bad) = groups.iter().flatten().find(|c| !(c.is_finite() && **c > 0.0)) {
            return Err(format!("bitline capacitance at {}: {} fF is not above zero", corner, bad));
        }
        if !(wire_ff.is_finite() && wire_ff >= 0.0) {
            return Err(format!("bitline wiring capacitance {} fF is not a capacitance", wire_ff));
        }
        Ok(BitlineCap { corner: corner.to_string(), wire_ff, levels, groups })
    }

    /// The cbl rows of each device group at its size in the slice, from the
    /// precharge level `vdd` down. Every group must hold the same levels.
    pub fn from_facts(facts: &Facts, corner: &str, vdd: f64, sizes: &SenseSizes, wire_ff: f64) -> Result<BitlineCap, String> {
        let groups: Vec<(&str, f64, f64, f64)> = bitline_sizes(sizes).iter().map(|&(d, w, l)| (d, w, l, 1.0)).collect();
        BitlineCap::from_groups(facts, corner, vdd, &groups, wire_ff)
    }

    /// The replica's bitline: the slice's device groups with its gate capacitor
    /// of `replica_cap`, taken as the characterised capacitor scaled by the gate
    /// area, and the replica detector of nvctrl. The gate capacitor is inverted
    /// at every bitline level of a read, where its capacitance goes with W L.
    pub fn replica_from_facts(
        facts: &Facts,
        corner: &str,
        vdd: f64,
        sizes: &SenseSizes,
        replica_cap: MosSize,
        detector: (f64, f64),
        wire_ff: f64,
    ) -> Result<BitlineCap, String> {
        let area = |m: MosSize| to_um(m.w * m.fingers as i64) * to_um(m.l);
        let scale = area(replica_cap) / area(sizes.bitline_cap);
        if !(scale > 0.0 && scale <= 1.0) {
            return Err(format!("the replica's gate capacitor has {} times the slice's gate area", scale));
        }
        let mut groups: Vec<(&str, f64, f64, f64)> = bitline_sizes(sizes)
            .iter()
            .map(|&(d, w, l)| (d, w, l, if d == BITLINE_GROUPS[2] { scale } else { 1.0 }))
            .collect();
        groups.push((DETECT_GROUP, detector.0, detector.1, 1.0));
        BitlineCap::from_groups(facts, corner, vdd, &groups, wire_ff)
    }

    /// Device groups (device, W, L, scale) from their cbl rows.
    fn from_groups(facts: &Facts, corner: &str, vdd: f64, sizes: &[(&str, f64, f64, f64)], wire_ff: f64) -> Result<BitlineCap, String> {
        let mut drops: Option<(&str, Vec<f64>)> = None;
        let mut groups = Vec::new();
        for &(device, w, l, scale) in sizes {
            let mut points: Vec<(f64, f64)> = Vec::new();
            let at_size = |r: &&facts::Fact| {
                r.device == device && r.corner == corner && (r.w_um - w).abs() < 1e-6 && (r.l_um - l).abs() < 1e-6
            };
            for r in facts.rows.iter().filter(at_size) {
                let Some(text) = r.quantity.strip_prefix(BITLINE_PREFIX) else { continue };
                let drop = text
                    .parse::<f64>()
                    .ok()
                    .filter(|d| d.is_finite() && *d >= 0.0)
                    .ok_or_else(|| format!("device table: '{}' names no bitline level", r.quantity))?;
                if points.iter().any(|p| (p.0 - drop).abs() < 1e-9) {
                    return Err(format!("device table: two values of {} of {} at {}", r.quantity, device, corner));
                }
                points.push((drop, r.value));
            }
            if points.is_empty() {
                return Err(format!(
                    "device table has no bitline capacitance of {} at W {} um, L {} um, corner {}",
                    device, w, l, corner
                ));
            }
            points.sort_by(|a, b| a.0.total_cmp(&b.0));
            let axis: Vec<f64> = points.iter().map(|p| p.0).collect();
            match &drops {
                None => drops = Some((device, axis)),
                Some((first, held)) => {
                    if held.len() != axis.len() || held.iter().zip(&axis).any(|(a, b)| (a - b).abs() > 1e-9) {
                        return Err(format!("device table: the bitline levels of {} at {} are not those of {}", device, corner, first));
                    }
                }
            }
            groups.push(points.iter().rev().map(|p| scale * p.1).collect::<Vec<f64>>());
        }
        let (_, drops) = drops.ok_or("no device group on the bitline")?;
        if drops[0] != 0.0 {
            return Err(format!(
                "device table: the bitline capacitance at {} starts {} V under the supply, not at the precharge level",
                corner, drops[0]
            ));
        }
        let levels: Vec<f64> = drops.iter().rev().map(|d| vdd - d).collect();
        BitlineCap::new(corner, levels, groups, wire_ff)
    }

    /// Capacitance of device group `k` at bitline level `v`, linear between
    /// levels. Nothing is taken past the levels.
    pub fn group_ff(&self, k: usize, v: f64) -> Result<f64, String> {
        let (i, t) = bracket(&self.levels, v).ok_or_else(|| {
            format!(
                "bitline level {:.4} V at {} is outside the characterised {:.3} to {:.3} V",
                v,
                self.corner,
                self.levels[0],
                self.levels[self.levels.len() - 1]
            )
        })?;
        let g = self.groups.get(k).ok_or_else(|| format!("no device group {} on the bitline", k))?;
        Ok(g[i] + t * (g[i + 1] - g[i]))
    }

    pub fn device_ff(&self, v: f64) -> Result<f64, String> {
        (0..self.groups.len()).map(|k| self.group_ff(k, v)).sum()
    }

    pub fn total_ff(&self, v: f64) -> Result<f64, String> {
        Ok(self.device_ff(v)? + self.wire_ff)
    }

    pub fn floor(&self) -> f64 {
        self.levels[0]
    }
}

// ------------------------------------------------------------------------------
// Bitline discharge
// ------------------------------------------------------------------------------

/// Both bitlines from their precharge level, sampled every STEP_NS. Bitline A
/// reads the erased cell, B the other one.
#[derive(Clone, Debug)]
pub struct Discharge {
    pub step_ns: f64,
    pub a: Vec<f64>,
    pub b: Vec<f64>,
}

impl Discharge {
    /// Correct-sign differential, B over A.
    pub fn differential(&self, k: usize) -> f64 {
        self.b[k] - self.a[k]
    }
}

/// C(V) dV/dt = -I(V_FG, V) for each bitline from `vdd`, fourth-order
/// Runge-Kutta, until either bitline falls under `floor`. In V, ns, uA and fF,
/// dV/dt = -I / C.
pub fn discharge(table: &ReadTable, cap: &BitlineCap, fg_a: f64, fg_b: f64, vdd: f64, floor: f64) -> Result<Discharge, String> {
    let lowest = table.bl_floor().max(cap.floor());
    if !(floor >= lowest && floor < vdd) {
        return Err(format!(
            "bitline floor {:.3} V must lie between the tables' {:.3} V and the precharge level {:.3} V",
            floor, lowest, vdd
        ));
    }
    let h = STEP_NS;
    let slope = |fg: f64, v: f64| -> Result<f64, String> { Ok(-table.current(fg, v)? / cap.total_ff(v)?) };
    let step = |fg: f64, v: f64| -> Result<f64, String> {
        let k1 = slope(fg, v)?;
        let k2 = slope(fg, v + 0.5 * h * k1)?;
        let k3 = slope(fg, v + 0.5 * h * k2)?;
        let k4 = slope(fg, v + h * k3)?;
        Ok(v + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4))
    };
    let mut out = Discharge { step_ns: h, a: vec![vdd], b: vec![vdd] };
    let (mut a, mut b) = (vdd, vdd);
    for _ in 0..MAX_STEPS {
        a = step(fg_a, a)?;
        b = step(fg_b, b)?;
        out.a.push(a);
        out.b.push(b);
        if a.min(b) < floor {
            return Ok(out);
        }
    }
    Err(format!(
        "at {} the bitlines stay above {:.3} V for {} ns (V_FG {:.3} and {:.3} V)",
        table.corner,
        floor,
        MAX_STEPS as f64 * h,
        fg_a,
        fg_b
    ))
}

// ------------------------------------------------------------------------------
// SAE window
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Edge {
    /// The differential falls back under the margin.
    Differential,
    /// The fast bitline falls under the headroom level.
    Headroom,
}

#[derive(Clone, Debug)]
pub struct SaeWindow {
    /// Earliest SAE edge with the margin, None if the margin is never reached.
    pub start_ns: Option<f64>,
    pub end_ns: f64,
    pub end_by: Edge,
    /// The stated SAE point, the fast bitline SAE_DROP_V down, and the differential there.
    pub sae_ns: f64,
    pub sae_mv: f64,
}

impl SaeWindow {
    pub fn open(&self) -> bool {
        self.start_ns.is_some_and(|s| s < self.end_ns)
    }

    pub fn holds_sae(&self) -> bool {
        self.start_ns.is_some_and(|s| s <= self.sae_ns && self.sae_ns <= self.end_ns)
    }
}

/// Time at which `series` first crosses `level` after sample `from`, in the
/// direction `rising`, linear between samples.
fn crossing(series: &[f64], step: f64, level: f64, from: usize, rising: bool) -> Option<f64> {
    let past = |v: f64| if rising { v >= level } else { v < level };
    let k = (from..series.len()).find(|&k| past(series[k]))?;
    if k == 0 {
        return Some(0.0);
    }
    let (y0, y1) = (series[k - 1], series[k]);
    Some(step * ((k - 1) as f64 + (level - y0) / (y1 - y0)))
}

/// Time at which bitline A is SAE_DROP_V below `vdd`, and the differential
/// there. The read gates turn off with SAE, so the bitlines hold this
/// differential while the latch decides.
pub fn sae_point(trace: &Discharge, vdd: f64) -> Result<(f64, f64), String> {
    let h = trace.step_ns;
    let t = crossing(&trace.a, h, vdd - SAE_DROP_V, 0, false)
        .ok_or_else(|| format!("bitline A stays above the SAE point {:.3} V", vdd - SAE_DROP_V))?;
    let k = ((t / h).floor() as usize).min(trace.a.len().saturating_sub(2));
    let s = t / h - k as f64;
    Ok((t, trace.differential(k) + s * (trace.differential(k + 1) - trace.differential(k))))
}

/// The SAE window of one discharge: from the first time the differential
/// reaches `margin` to the first time after that when it falls back under it
/// or the fast bitline A falls under `headroom`, whichever comes first.
pub fn sae_window(trace: &Discharge, vdd: f64, margin: f64, headroom: f64) -> Result<SaeWindow, String> {
    if !(headroom < vdd - SAE_DROP_V) {
        return Err(format!(
            "headroom level {:.3} V is not under the SAE point {:.3} V",
            headroom,
            vdd - SAE_DROP_V
        ));
    }
    let h = trace.step_ns;
    let differential: Vec<f64> = (0..trace.a.len()).map(|k| trace.differential(k)).collect();
    let t_headroom = crossing(&trace.a, h, headroom, 0, false)
        .ok_or_else(|| format!("the fast bitline stays above the headroom level {:.3} V", headroom))?;
    let (sae_ns, sae) = sae_point(trace, vdd)?;
    let sae_mv = sae * 1e3;

    let start = crossing(&differential, h, margin, 0, true).filter(|t| *t <= t_headroom);
    let (end_ns, end_by) = match start {
        None => (t_headroom, Edge::Headroom),
        Some(t) => {
            let from = (t / h).ceil() as usize;
            match crossing(&differential, h, margin, from, false) {
                Some(fall) if fall < t_headroom => (fall, Edge::Differential),
                _ => (t_headroom, Edge::Headroom),
            }
        }
    };
    Ok(SaeWindow { start_ns: start, end_ns, end_by, sae_ns, sae_mv })
}

/// The largest differential of a discharge and the fall of bitline A under
/// `vdd` where it occurs. `inside` is false where the differential still grows
/// at the end of the trace, so the largest one lies further down. Ties keep the first.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peak {
    pub fall_v: f64,
    pub mv: f64,
    pub inside: bool,
}

pub fn largest_differential(trace: &Discharge, vdd: f64) -> Peak {
    let mut k_max = 0;
    for k in 1..trace.a.len() {
        if trace.differential(k) > trace.differential(k_max) {
            k_max = k;
        }
    }
    Peak { fall_v: vdd - trace.a[k_max], mv: trace.differential(k_max) * 1e3, inside: k_max + 1 < trace.a.len() }
}

/// The window that every point shares: the point whose window opens last and
/// the one whose window closes first. Ties keep the first; a shut window gives None.
pub fn common_window(points: &[ReadPoint]) -> Option<(&ReadPoint, &ReadPoint)> {
    let mut last_open: Option<&ReadPoint> = None;
    let mut first_close: Option<&ReadPoint> = None;
    for p in points {
        let start = p.window.start_ns?;
        if last_open.map_or(true, |q| start > q.window.start_ns.unwrap_or(f64::NEG_INFINITY)) {
            last_open = Some(p);
        }
        if first_close.map_or(true, |q| p.window.end_ns < q.window.end_ns) {
            first_close = Some(p);
        }
    }
    Some((last_open?, first_close?))
}

/// The least value and where it occurs. Ties keep the first.
pub fn least<T>(values: &[(T, f64)]) -> Option<&(T, f64)> {
    values.iter().fold(None, |acc: Option<&(T, f64)>, v| match acc {
        Some(a) if a.1 <= v.1 => Some(a),
        _ => Some(v),
    })
}

// ------------------------------------------------------------------------------
// Read-path sigma
// ------------------------------------------------------------------------------

/// Mismatch of the read stack at the read bias: per FG level the mean current
/// (uA), its sigma over the mean (%) and dI/dV_FG (uA/V).
#[derive(Clone, Debug)]
pub struct StackMismatch {
    pub levels: Vec<(f64, f64, f64, f64)>,
    pub samples: f64,
}

impl StackMismatch {
    pub fn from_facts(facts: &Facts) -> Result<StackMismatch, String> {
        let (w, l) = STACK_FG;
        let samples = facts.get("stack_samples", STACK, w, l, "tt")?;
        if !(samples >= 2.0) {
            return Err(format!("device table: {} stack samples give no sigma", samples));
        }
        let mut levels = Vec::new();
        for r in facts.rows.iter().filter(|r| r.device == STACK && r.quantity.starts_with("stack_current_fg")) {
            let text = r.quantity.trim_start_matches("stack_current_fg");
            let fg: f64 = text.parse().map_err(|_| format!("device table: '{}' names no FG level", r.quantity))?;
            let sigma = facts.get(&format!("stack_sigma_fg{}", text), STACK, w, l, "tt")?;
            let gm = facts.get(&format!("stack_gm_fg{}", text), STACK, w, l, "tt")?;
            levels.push((fg, r.value, sigma, gm));
        }
        levels.sort_by(|a, b| a.0.total_cmp(&b.0));
        StackMismatch::new(levels, samples)
    }

    pub fn new(levels: Vec<(f64, f64, f64, f64)>, samples: f64) -> Result<StackMismatch, String> {
        let fg: Vec<f64> = levels.iter().map(|l| l.0).collect();
        if !ascending(&fg) {
            return Err("the stack mismatch needs two or more ascending FG levels".into());
        }
        if let Some(bad) = levels.iter().find(|l| !(l.1 > 0.0 && l.2 > 0.0 && l.3 > 0.0)) {
            return Err(format!("stack mismatch at V_FG {} V: current, sigma and slope must be above zero", bad.0));
        }
        Ok(StackMismatch { levels, samples })
    }

    /// Sigma of one cell referred to its FG, sigma_I / (dI/dV_FG), in mV,
    /// linear between the characterised levels.
    pub fn sigma_fg_mv(&self, fg: f64) -> Result<f64, String> {
        let axis: Vec<f64> = self.levels.iter().map(|l| l.0).collect();
        let (i, t) = bracket(&axis, fg).ok_or_else(|| {
            format!(
                "read bias V_FG {:.3} V is outside the stack mismatch, {} to {} V",
                fg,
                axis[0],
                axis[axis.len() - 1]
            )
        })?;
        let at = |k: usize| {
            let (_, current, sigma_pct, gm) = self.levels[k];
            sigma_pct / 100.0 * current / gm * 1e3
        };
        Ok(at(i) + t * (at(i + 1) - at(i)))
    }

    /// Relative sampling error of a sigma from these samples, 1 / sqrt(2 (n - 1)).
    pub fn sampling_error(&self) -> f64 {
        1.0 / (2.0 * (self.samples - 1.0)).sqrt()
    }
}

/// CG-referred pair sigma from one cell's FG-referred sigma.
pub fn cells_sigma_mv(sigma_fg_mv: f64, alpha: f64) -> f64 {
    SQRT_2 * sigma_fg_mv / alpha
}

/// CG-referred sense amplifier sigma: the input pair's Vth sigma, times
/// sqrt 2 for the pair, over the bitline gain.
pub fn sense_sigma_mv(sigma_vth_mv: f64, gain: f64) -> f64 {
    SQRT_2 * sigma_vth_mv / gain
}

pub fn offset_sigma_mv(cells_mv: f64, sense_mv: f64) -> f64 {
    cells_mv.hypot(sense_mv)
}

/// One characterised width of the sense input pair: W in um, its sigma_vth in
/// mV, and the bitline gain with its own gate on the bitlines.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SenseOption {
    pub w: f64,
    pub sigma_vth_mv: f64,
    pub gain: f64,
}

impl SenseOption {
    pub fn referred_mv(&self) -> f64 {
        sense_sigma_mv(self.sigma_vth_mv, self.gain)
    }
}

/// The narrowest option whose CG-referred sigma is within `share_mv`.
pub fn narrowest_sense(options: &[SenseOption], share_mv: f64) -> Option<SenseOption> {
    options
        .iter()
        .copied()
        .filter(|o| o.referred_mv() <= share_mv)
        .min_by(|x, y| x.w.total_cmp(&y.w))
}

/// d(differential at SAE) / d(dVth at CG) at dVth = 0, where the offset
/// bench flips, by a central difference.
pub fn bitline_gain(table: &ReadTable, cap: &BitlineCap, alpha: f64, vcg: f64, vdd: f64) -> Result<f64, String> {
    // Either bitline may lead, so both run a little past the SAE point
    let floor = (vdd - SAE_DROP_V - 0.1).max(table.bl_floor()).max(cap.floor());
    let at = |dvth: f64| -> Result<f64, String> {
        let trace = discharge(table, cap, alpha * vcg, alpha * (vcg - dvth), vdd, floor)?;
        Ok(sae_point(&trace, vdd)?.1)
    };
    Ok((at(GAIN_STEP_V)? - at(-GAIN_STEP_V)?) / (2.0 * GAIN_STEP_V))
}

/// The periphery sizes with the input pair at a sized W and L.
pub fn sense_sizes(input_w_um: f64, input_l_um: f64) -> SenseSizes {
    SenseSizes { input: MosSize { w: um(input_w_um), l: um(input_l_um), fingers: 1 }, ..SenseSizes::default() }
}

/// Time for the replica's bitline to fall from the precharge level to
/// `level`, in ns, its erased cell at `fg`, and its slope there in V/ns, a
/// central difference over one step each side.
pub fn replica_edge(table: &ReadTable, cap: &BitlineCap, fg: f64, vdd: f64, level: f64) -> Result<(f64, f64), String> {
    let floor = table.bl_floor().max(cap.floor());
    if !(level > floor && level < vdd) {
        return Err(format!(
            "the replica's level {:.3} V at {} lies outside the tables' {:.3} V to the precharge level {:.3} V",
            level, table.corner, floor, vdd
        ));
    }
    let trace = discharge(table, cap, fg, fg, vdd, floor.max(level - 0.1))?;
    let t = crossing(&trace.a, trace.step_ns, level, 0, false)
        .ok_or_else(|| format!("the replica's bitline stays above {:.3} V", level))?;
    let k = (t / trace.step_ns).floor() as usize;
    if k == 0 || k + 1 >= trace.a.len() {
        return Err(format!("the replica's bitline crosses {:.3} V at the edge of its trace", level));
    }
    let slope = (trace.a[k - 1] - trace.a[k + 1]) / (2.0 * trace.step_ns);
    Ok((t, slope))
}

// ------------------------------------------------------------------------------
// The read path
// ------------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct ReadPoint {
    pub corner: String,
    pub vcg: f64,
    pub vdd: f64,
    pub erased_ua: f64,
    pub programmed_ua: f64,
    pub headroom: f64,
    pub window: SaeWindow,
    pub peak: Peak,
}

impl ReadPoint {
    pub fn ratio(&self) -> f64 {
        self.erased_ua / self.programmed_ua
    }
}

/// Bitline capacitance of one corner at the precharge level and at the SAE
/// point, in fF: each device group at VDD, and the device sums.
#[derive(Clone, Debug)]
pub struct BitlineRow {
    pub corner: String,
    pub vdd: f64,
    pub groups_vdd: Vec<f64>,
    pub device_vdd: f64,
    pub device_sae: f64,
}

#[derive(Clone, Debug)]
pub struct ReadPath {
    pub wire_ff: f64,
    pub wire_source: String,
    /// One row per corner, with the chosen sense pair on the bitline.
    pub bitline: Vec<BitlineRow>,
    pub margin_mv: f64,
    pub points: Vec<ReadPoint>,
    /// Corner, CG level and ratio of the least current ratio.
    pub least_ratio: (String, f64, f64),
    pub read_fg: f64,
    pub stack_samples: f64,
    pub sampling_error: f64,
    pub cell_fg_mv: f64,
    pub cells_mv: f64,
    pub pelgrom_mv: f64,
    /// Bitline gain at tt with the chosen sense pair.
    pub gain: f64,
    /// Every characterised input pair, ascending in W, and the chosen one.
    pub sense_options: Vec<SenseOption>,
    pub sense_w: f64,
    pub sense_l: f64,
    pub sense_vth_sigma_mv: f64,
    pub sense_mv: f64,
    pub offset_mv: f64,
    pub t_sae_ns: f64,
    pub assumptions: Vec<Assumption>,
}

fn note(list: &mut Vec<Assumption>, name: &str, value: String, source: &str) {
    list.push(Assumption { name: name.to_string(), value, source: source.to_string() });
}

/// Read currents, bitline capacitance, SAE windows, read-path sigma, sense
/// pair and bitline time to SAE of a sized pair, at every corner and CG level of
/// the specification. `wire_ff` is the wiring capacitance of each bitline.
pub fn read_path(facts: &Facts, spec: &Spec, sizing: &Sizing, wire_ff: f64, wire_source: &str) -> Result<ReadPath, String> {
    let thin_l = sizing.thin_l()?;
    let drawn = (sizing.fg_w, sizing.fg_l, THIN_W, thin_l);
    let stack = (STACK_FG.0, STACK_FG.1, STACK_THIN.0, STACK_THIN.1);
    if [drawn.0 - stack.0, drawn.1 - stack.1, drawn.2 - stack.2, drawn.3 - stack.3].iter().any(|d| d.abs() > 1e-6) {
        return Err(format!(
            "the read stack is characterised with the FG device at W {} um, L {} um and thin devices at {}/{} um, \
             not at the sized {}/{} and {}/{} um",
            stack.0, stack.1, stack.2, stack.3, drawn.0, drawn.1, drawn.2, drawn.3
        ));
    }
    if !(wire_ff.is_finite() && wire_ff > 0.0) {
        return Err(format!("bitline wiring capacitance {} fF is not above zero", wire_ff));
    }
    let alpha = sizing.alpha;
    let dvth = sizing.request.dvth;
    let margin = spec.margin_mv * 1e-3;
    let mut a = Vec::new();
    let src = facts::SOURCE;
    note(&mut a, "Bitline wiring capacitance", format!("{:.2} fF", wire_ff), wire_source);
    note(&mut a, "Bitline device capacitance", "C(V) at each corner".into(), src);
    note(&mut a, "Margin target at SAE", format!("{:.0} mV", spec.margin_mv), "restore.margin_mv of the specification");
    note(&mut a, "CG read levels", spec.cg_levels.iter().map(|v| format!("{:.2}", v)).collect::<Vec<_>>().join(", ") + " V", super::spec::LIMITS);
    note(
        &mut a,
        "SAE point",
        format!("fast bitline {:.1} V down", SAE_DROP_V),
        "the differential grows with the fall while the latch keeps its headroom",
    );
    note(&mut a, "Read gates at SAE", "off".into(), "RE falls with SAE, so the bitlines hold the differential at SAE");
    note(
        &mut a,
        "Sense amplifier headroom",
        format!("Vth of {} + {:.1} V", SENSE_DEVICE, HEADROOM_MARGIN_V),
        "gate-input pair must conduct when SAE fires (stated assumption)",
    );

    // Sense pair, each width with its own gate on the bitlines
    let tt = spec.corner("tt")?;
    let tt_table = ReadTable::from_facts(facts, "tt")?;
    let mut sense_options = Vec::new();
    for (w, l) in facts.sizes("sigma_vth", SENSE_DEVICE).into_iter().filter(|(_, l)| (l - SENSE_L).abs() < 1e-6) {
        let sigma_vth_mv = facts.get("sigma_vth", SENSE_DEVICE, w, l, "tt")?;
        let cap = BitlineCap::from_facts(facts, "tt", tt.vdd, &sense_sizes(w, SENSE_L), wire_ff)?;
        let gain = bitline_gain(&tt_table, &cap, alpha, tt.vcg, tt.vdd)?;
        if !(gain > 0.0) {
            return Err(format!("the bitline gain at tt with a sense pair of W {} um is {:.3}, not above zero", w, gain));
        }
        sense_options.push(SenseOption { w, sigma_vth_mv, gain });
    }
    sense_options.sort_by(|x, y| x.w.total_cmp(&y.w));
    let chosen = narrowest_sense(&sense_options, sizing.sigma_sense_mv).ok_or_else(|| {
        format!(
            "no characterised {} at L {} um keeps the CG-referred sense sigma within {:.1} mV",
            SENSE_DEVICE, SENSE_L, sizing.sigma_sense_mv
        )
    })?;
    let sizes = sense_sizes(chosen.w, SENSE_L);
    note(
        &mut a,
        "Sense amplifier offset",
        "input pair alone".into(),
        "latch devices not counted: they act after the input pair's gain",
    );

    // Bitline capacitance, read currents and windows
    let mut points = Vec::new();
    let mut bitline = Vec::new();
    for corner in &spec.corners {
        let table = ReadTable::from_facts(facts, &corner.name)?;
        let cap = BitlineCap::from_facts(facts, &corner.name, corner.vdd, &sizes, wire_ff)?;
        let groups_vdd = (0..BITLINE_GROUPS.len()).map(|k| cap.group_ff(k, corner.vdd)).collect::<Result<Vec<_>, _>>()?;
        bitline.push(BitlineRow {
            corner: corner.name.clone(),
            vdd: corner.vdd,
            groups_vdd,
            device_vdd: cap.device_ff(corner.vdd)?,
            device_sae: cap.device_ff(corner.vdd - SAE_DROP_V)?,
        });
        let vth = facts.get("vth", SENSE_DEVICE, SENSE_VTH_SIZE.0, SENSE_VTH_SIZE.1, &corner.name)?;
        let headroom = vth + HEADROOM_MARGIN_V;
        let deep = table.bl_floor().max(cap.floor()) + DEEP_MARGIN_V;
        if !(deep < headroom) {
            return Err(format!(
                "at {} the tables end at {:.3} V, above the headroom level {:.3} V",
                corner.name, deep, headroom
            ));
        }
        for &vcg in &spec.cg_levels {
            let (fg_a, fg_b) = (alpha * vcg, alpha * (vcg - dvth));
            let erased_ua = table.current(fg_a, corner.vdd)?;
            let programmed_ua = table.current(fg_b, corner.vdd)?;
            let trace = discharge(&table, &cap, fg_a, fg_b, corner.vdd, deep)?;
            let window = sae_window(&trace, corner.vdd, margin, headroom)?;
            let peak = largest_differential(&trace, corner.vdd);
            points.push(ReadPoint {
                corner: corner.name.clone(),
                vcg,
                vdd: corner.vdd,
                erased_ua,
                programmed_ua,
                headroom,
                window,
                peak,
            });
        }
    }
    let ratios: Vec<((String, f64), f64)> = points.iter().map(|p| ((p.corner.clone(), p.vcg), p.ratio())).collect();
    let ((least_corner, least_vcg), least_value) = least(&ratios).cloned().ok_or("no read point")?;
    if let Some(shut) = points.iter().find(|p| !p.window.open()) {
        return Err(format!(
            "the SAE window is shut at {}, CG {:.2} V: the differential never holds {:.0} mV above the headroom level {:.3} V",
            shut.corner, shut.vcg, spec.margin_mv, shut.headroom
        ));
    }

    // Cells, CG-referred, at the tt read bias
    let mismatch = StackMismatch::from_facts(facts)?;
    let read_fg = alpha * tt.vcg;
    let cell_fg_mv = mismatch.sigma_fg_mv(read_fg)?;
    let cells_mv = cells_sigma_mv(cell_fg_mv, alpha);
    note(
        &mut a,
        "Read stack mismatch",
        format!("{:.0} samples, sigma within {:.1} %", mismatch.samples, 100.0 * mismatch.sampling_error()),
        src,
    );
    if cells_mv > sizing.sigma_cells_mv {
        return Err(format!(
            "the cells' CG-referred pair sigma {:.2} mV at the read bias exceeds their {:.1} mV share",
            cells_mv, sizing.sigma_cells_mv
        ));
    }

    // Offset and the bitline's time to SAE
    let sense_mv = chosen.referred_mv();
    let offset_mv = offset_sigma_mv(cells_mv, sense_mv);
    let t_sae_ns = points
        .iter()
        .find(|p| p.corner == "tt" && (p.vcg - tt.vcg).abs() < 1e-9)
        .map(|p| p.window.sae_ns)
        .ok_or("no read point at tt and its CG level")?;

    let pelgrom_mv = sizing.pair_sigma_mv;
    Ok(ReadPath {
        wire_ff,
        wire_source: wire_source.to_string(),
        bitline,
        margin_mv: spec.margin_mv,
        points,
        least_ratio: (least_corner, least_vcg, least_value),
        read_fg,
        stack_samples: mismatch.samples,
        sampling_error: mismatch.sampling_error(),
        cell_fg_mv,
        cells_mv,
        pelgrom_mv,
        gain: chosen.gain,
        sense_options,
        sense_w: chosen.w,
        sense_l: SENSE_L,
        sense_vth_sigma_mv: chosen.sigma_vth_mv,
        sense_mv,
        offset_mv,
        t_sae_ns,
        assumptions: a,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::control::REPLICA_CAP;
    use crate::size::{size, Request};

    /// A table whose current is I0 exp(k (V_FG - 1)) at every bitline level,
    /// which the log-linear interpolation follows exactly.
    fn exponential(i0: f64, k: f64) -> ReadTable {
        let fg: Vec<f64> = (0..=8).map(|n| 0.7 + 0.1 * n as f64).collect();
        let bl: Vec<f64> = (0..=17).map(|n| 0.2 + 0.1 * n as f64).collect();
        let row: Vec<f64> = fg.iter().map(|v| i0 * (k * (v - 1.0)).exp()).collect();
        ReadTable::new("test", fg, bl.clone(), vec![row; bl.len()]).unwrap()
    }

    /// Two FG levels only, each with a current independent of the bitline.
    fn flat(low_ua: f64, high_ua: f64) -> ReadTable {
        ReadTable::new("test", vec![1.0, 1.2], vec![0.2, 1.9], vec![vec![low_ua, high_ua]; 2]).unwrap()
    }

    fn committed() -> (Facts, Spec, Sizing) {
        let facts = Facts::sky130a().unwrap();
        let spec = Spec::read(&crate::size::spec::limits_path()).unwrap();
        let request = Request { bits: 8, dvth: 0.1, vdd: 1.8, vcg_read: 1.4 };
        let sizing = size(&facts, &spec, &request).unwrap();
        (facts, spec, sizing)
    }

    // ------------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------------

    #[test]
    fn table_interpolates_log_in_fg_and_linear_in_bl() {
        let t = ReadTable::new("test", vec![1.0, 1.2], vec![0.5, 1.5], vec![vec![4.0, 16.0], vec![6.0, 24.0]]).unwrap();
        assert_eq!(t.current(1.0, 0.5).unwrap(), 4.0);
        assert!((t.current(1.2, 1.5).unwrap() - 24.0).abs() < 1e-12);
        // Halfway in V_FG is the geometric mean, halfway in V_BL the arithmetic one
        assert!((t.current(1.1, 0.5).unwrap() - 8.0).abs() < 1e-12);
        assert!((t.current(1.0, 1.0).unwrap() - 5.0).abs() < 1e-12);
        assert!((t.current(1.1, 1.0).unwrap() - 10.0).abs() < 1e-12);
    }

    #[test]
    fn table_refuses_a_point_just_past_its_grid() {
        let t = ReadTable::new("test", vec![1.0, 1.2], vec![0.5, 1.5], vec![vec![4.0, 16.0], vec![6.0, 24.0]]).unwrap();
        for (fg, bl) in [(1.0 - 1e-9, 1.0), (1.2 + 1e-9, 1.0), (1.1, 0.5 - 1e-9), (1.1, 1.5 + 1e-9), (f64::NAN, 1.0), (1.1, f64::NAN)] {
            assert!(t.current(fg, bl).is_err(), "{} {}", fg, bl);
        }
    }

    #[test]
    fn table_refuses_a_bad_grid() {
        let good = || (vec![1.0, 1.2], vec![0.5, 1.5], vec![vec![4.0, 16.0], vec![6.0, 24.0]]);
        let (fg, bl, i) = good();
        assert!(ReadTable::new("t", fg, bl, i).is_ok());
        let (_, bl, i) = good();
        assert!(ReadTable::new("t", vec![1.2, 1.0], bl, i).is_err());
        let (fg, _, i) = good();
        assert!(ReadTable::new("t", fg, vec![0.5], i).is_err());
        let (fg, bl, _) = good();
        assert!(ReadTable::new("t", fg, bl, vec![vec![4.0, 16.0]]).is_err());
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            let (fg, bl, mut i) = good();
            i[1][0] = bad;
            assert!(ReadTable::new("t", fg, bl, i).is_err(), "{}", bad);
        }
    }

    #[test]
    fn committed_table_covers_every_corner_and_read_level() {
        let (facts, spec, _) = committed();
        for corner in &spec.corners {
            let t = ReadTable::from_facts(&facts, &corner.name).unwrap();
            // Every FG level a read reaches: 0.90 to 0.97 x (1.3 V - 0.5 V) up to 0.97 x 1.5 V
            for fg in [0.90 * 0.8, 0.97 * 1.5] {
                assert!(t.current(fg, corner.vdd).is_ok(), "{} {}", corner.name, fg);
            }
            assert!(t.current(1.2, 0.2).is_ok());
        }
        assert!(ReadTable::from_facts(&facts, "nokit").is_err());
    }

    const GRID: &str = "iread_fg1.000_bl0.50\tread_stack\t1.00\t0.80\ttt\t4.0\tuA\n\
iread_fg1.200_bl0.50\tread_stack\t1.00\t0.80\ttt\t16.0\tuA\n\
iread_fg1.000_bl1.50\tread_stack\t1.00\t0.80\ttt\t6.0\tuA\n\
iread_fg1.200_bl1.50\tread_stack\t1.00\t0.80\ttt\t24.0\tuA\n";

    #[test]
    fn table_from_rows_and_their_faults() {
        let t = ReadTable::from_facts(&Facts::parse(GRID).unwrap(), "tt").unwrap();
        assert!((t.current(1.1, 1.0).unwrap() - 10.0).abs() < 1e-12);
        let missing: String = GRID.lines().take(3).map(|l| format!("{}\n", l)).collect();
        assert!(ReadTable::from_facts(&Facts::parse(&missing).unwrap(), "tt").unwrap_err().contains("no read current"));
        let twice = format!("{}{}", GRID, GRID.lines().next().unwrap());
        assert!(ReadTable::from_facts(&Facts::parse(&twice).unwrap(), "tt").unwrap_err().contains("two read currents"));
        let garbled = GRID.replacen("iread_fg1.000_bl0.50", "iread_fg1.000_blhigh", 1);
        assert!(ReadTable::from_facts(&Facts::parse(&garbled).unwrap(), "tt").is_err());
        let other_size = GRID.replacen("1.00\t0.80", "2.00\t0.80", 1);
        assert!(ReadTable::from_facts(&Facts::parse(&other_size).unwrap(), "tt").is_err());
        let negative = GRID.replacen("\t4.0\t", "\t-4.0\t", 1);
        assert!(ReadTable::from_facts(&Facts::parse(&negative).unwrap(), "tt").is_err());
    }

    // ------------------------------------------------------------------------------
    // Discharge
    // ------------------------------------------------------------------------------

    /// One device group of constant capacitance from 0.2 to 1.9 V, no wiring.
    fn constant(c_ff: f64) -> BitlineCap {
        BitlineCap::new("test", vec![0.2, 1.9], vec![vec![c_ff, c_ff]], 0.0).unwrap()
    }

    /// C(V) = 10 + 10 V fF: a device group from 10 fF at 0.2 V to 27 fF at
    /// 1.9 V and 2 fF of wiring.
    fn linear() -> BitlineCap {
        BitlineCap::new("test", vec![0.2, 1.9], vec![vec![10.0, 27.0]], 2.0).unwrap()
    }

    #[test]
    fn constant_currents_discharge_in_straight_lines() {
        // 20 uA and 15 uA into 10 fF: 2.0 and 1.5 V/ns
        let t = flat(15.0, 20.0);
        let trace = discharge(&t, &constant(10.0), 1.2, 1.0, 1.8, 0.5).unwrap();
        assert!((trace.a[100] - (1.8 - 2.0 * 0.1)).abs() < 1e-9, "{}", trace.a[100]);
        assert!((trace.b[100] - (1.8 - 1.5 * 0.1)).abs() < 1e-9, "{}", trace.b[100]);
        assert!(*trace.a.last().unwrap() < 0.5 && trace.a[trace.a.len() - 2] >= 0.5);
    }

    #[test]
    fn constant_current_into_a_linear_capacitance_by_hand() {
        // 20 uA into C(V) = 10 + 10 V fF from 1.8 V: I t = 10 (1.8 - V) + 5 (1.8^2 - V^2).
        // V reaches 1.0 V after (8 + 11.2) / 20 = 0.96 ns, and at 0.5 ns
        // 5 V^2 + 10 V - 24.2 = 0 gives V = (-10 + sqrt 584) / 10 = 1.41660 V.
        let cap = linear();
        assert!((cap.total_ff(1.8).unwrap() - 28.0).abs() < 1e-12);
        assert!((cap.device_ff(1.0).unwrap() - 18.0).abs() < 1e-12);
        let trace = discharge(&flat(15.0, 20.0), &cap, 1.2, 1.0, 1.8, 0.5).unwrap();
        let t = crossing(&trace.a, STEP_NS, 1.0, 0, false).unwrap();
        assert!((t - 0.96).abs() < 1e-6, "{} ns", t);
        let v = (-10.0 + 584f64.sqrt()) / 10.0;
        assert!((trace.a[500] - v).abs() < 1e-9, "{} V against {} V", trace.a[500], v);
        // The same charge into a constant 28 fF takes longer: 0.8 x 28 / 20 = 1.12 ns
        let flat_c = discharge(&flat(15.0, 20.0), &constant(28.0), 1.2, 1.0, 1.8, 0.5).unwrap();
        assert!((crossing(&flat_c.a, STEP_NS, 1.0, 0, false).unwrap() - 1.12).abs() < 1e-6);
    }

    #[test]
    fn differential_slope_at_the_start_by_hand() {
        // (I_erased - I_programmed) / C_BL = (20 - 15) uA / 10 fF = 0.5 V/ns, so
        // 5.0 mV after 10 ps
        let trace = discharge(&flat(15.0, 20.0), &constant(10.0), 1.2, 1.0, 1.8, 0.5).unwrap();
        assert!((trace.differential(10) - 0.005).abs() < 1e-12, "{}", trace.differential(10));

        // Committed table, tt, CG 1.4 V, alpha 0.91: I_erased 10.219 uA at
        // V_FG 1.274 V and I_programmed 7.286 uA at 1.183 V, both at 1.8 V.
        // C_BL at 1.8 V with the sense pair at 0.55 um: read 0.30993, precharge
        // 0.63687, capacitor 32.629 and sense 0.56535 fF of the committed
        // cbl_drop0.00 rows and 3.0 fF of wiring, 37.141 fF. So
        // (10.219 - 7.286) / 37.141 = 0.078970 V/ns in the first 1 ps.
        let (facts, _, _) = committed();
        let tt = ReadTable::from_facts(&facts, "tt").unwrap();
        let (fg_a, fg_b) = (0.91 * 1.4, 0.91 * (1.4 - 0.1));
        assert!((tt.current(fg_a, 1.8).unwrap() - 10.219).abs() < 0.001);
        assert!((tt.current(fg_b, 1.8).unwrap() - 7.286).abs() < 0.001);
        let cap = BitlineCap::from_facts(&facts, "tt", 1.8, &sense_sizes(0.55, 0.5), 3.0).unwrap();
        assert!((cap.total_ff(1.8).unwrap() - 37.14115).abs() < 1e-9);
        let trace = discharge(&tt, &cap, fg_a, fg_b, 1.8, 0.8).unwrap();
        let slope = trace.differential(1) / STEP_NS;
        assert!((slope - 0.078970).abs() < 0.002 * 0.078970, "{} V/ns", slope);
    }

    #[test]
    fn discharge_scales_with_the_bitline_capacitance() {
        let (facts, _, _) = committed();
        let tt = ReadTable::from_facts(&facts, "tt").unwrap();
        let ten = sae_window(&discharge(&tt, &constant(10.0), 1.274, 1.183, 1.8, 0.79).unwrap(), 1.8, 0.05, 0.79).unwrap();
        let twenty = sae_window(&discharge(&tt, &constant(20.0), 1.274, 1.183, 1.8, 0.79).unwrap(), 1.8, 0.05, 0.79).unwrap();
        assert!((twenty.start_ns.unwrap() - 2.0 * ten.start_ns.unwrap()).abs() < 0.003);
        assert!((twenty.end_ns - 2.0 * ten.end_ns).abs() < 0.003);
        assert!((twenty.sae_mv - ten.sae_mv).abs() < 0.2);
    }

    #[test]
    fn discharge_refuses_bad_input() {
        let t = flat(15.0, 20.0);
        for c in [0.0, -10.0, f64::NAN, f64::INFINITY] {
            assert!(BitlineCap::new("test", vec![0.2, 1.9], vec![vec![c, 10.0]], 0.0).is_err(), "{}", c);
        }
        for wire in [-1e-9, f64::NAN, f64::INFINITY] {
            assert!(BitlineCap::new("test", vec![0.2, 1.9], vec![vec![10.0, 10.0]], wire).is_err(), "{}", wire);
        }
        assert!(BitlineCap::new("test", vec![1.9, 0.2], vec![vec![10.0, 10.0]], 0.0).is_err());
        assert!(BitlineCap::new("test", vec![0.2, 1.9], vec![vec![10.0]], 0.0).is_err());
        assert!(BitlineCap::new("test", vec![0.2, 1.9], vec![], 0.0).is_err());
        let cap = constant(10.0);
        assert!(discharge(&t, &cap, 1.2, 1.0, 1.8, 0.2 - 1e-9).is_err());
        assert!(discharge(&t, &cap, 1.2, 1.0, 1.8, 1.8).is_err());
        assert!(discharge(&t, &cap, 1.3, 1.0, 1.8, 0.5).is_err());
        // 1 pA falls 0.02 mV in 200 ns, far from the floor
        assert!(discharge(&flat(1e-6, 1e-6), &cap, 1.2, 1.0, 1.8, 0.5).unwrap_err().contains("stay above"));
        // A capacitance that ends above the floor, or under the precharge level
        let high = BitlineCap::new("test", vec![0.6, 1.9], vec![vec![10.0, 10.0]], 0.0).unwrap();
        assert!(discharge(&t, &high, 1.2, 1.0, 1.8, 0.6 - 1e-9).is_err());
        assert!(discharge(&t, &high, 1.2, 1.0, 1.8, 0.65).is_ok());
        let low = BitlineCap::new("test", vec![0.2, 1.8 - 1e-6], vec![vec![10.0, 10.0]], 0.0).unwrap();
        assert!(discharge(&t, &low, 1.2, 1.0, 1.8, 0.5).unwrap_err().contains("outside"));
    }

    // ------------------------------------------------------------------------------
    // Bitline capacitance
    // ------------------------------------------------------------------------------

    /// The four groups at tt with the sense pair at 0.55 um, at falls of 0,
    /// 0.5 and 1.0 V: 34, 33 and 33 fF of devices.
    const CAP_ROWS: &str = "cbl_drop0.00\tbitline_read\t0.42\t0.50\ttt\t0.3\tfF\n\
cbl_drop0.50\tbitline_read\t0.42\t0.50\ttt\t0.4\tfF\n\
cbl_drop1.00\tbitline_read\t0.42\t0.50\ttt\t2.4\tfF\n\
cbl_drop0.00\tbitline_precharge\t0.42\t0.50\ttt\t1.2\tfF\n\
cbl_drop0.50\tbitline_precharge\t0.42\t0.50\ttt\t1.0\tfF\n\
cbl_drop1.00\tbitline_precharge\t0.42\t0.50\ttt\t0.8\tfF\n\
cbl_drop0.00\tbitline_capacitor\t4.00\t1.00\ttt\t32.0\tfF\n\
cbl_drop0.50\tbitline_capacitor\t4.00\t1.00\ttt\t31.0\tfF\n\
cbl_drop1.00\tbitline_capacitor\t4.00\t1.00\ttt\t29.0\tfF\n\
cbl_drop0.00\tbitline_sense\t0.55\t0.50\ttt\t0.5\tfF\n\
cbl_drop0.50\tbitline_sense\t0.55\t0.50\ttt\t0.6\tfF\n\
cbl_drop1.00\tbitline_sense\t0.55\t0.50\ttt\t0.8\tfF\n";

    fn cap_of(rows: &str) -> Result<BitlineCap, String> {
        BitlineCap::from_facts(&Facts::parse(rows).unwrap(), "tt", 1.8, &sense_sizes(0.55, 0.5), 3.0)
    }

    #[test]
    fn bitline_sizes_are_those_of_the_slice() {
        let sizes = bitline_sizes(&sense_sizes(0.55, 0.5));
        assert_eq!(sizes[0], ("bitline_read", 0.42, 0.5));
        assert_eq!(sizes[1], ("bitline_precharge", 0.42, 0.5));
        assert_eq!(sizes[2], ("bitline_capacitor", 4.0, 1.0));
        assert_eq!(sizes[3], ("bitline_sense", 0.55, 0.5));
    }

    #[test]
    fn bitline_cap_read_and_interpolated() {
        let cap = cap_of(CAP_ROWS).unwrap();
        assert!((cap.device_ff(1.8).unwrap() - 34.0).abs() < 1e-12);
        assert!((cap.total_ff(1.8).unwrap() - 37.0).abs() < 1e-12);
        // 0.25 V down is halfway between 34 and 33 fF
        assert!((cap.device_ff(1.55).unwrap() - 33.5).abs() < 1e-12);
        assert!((cap.device_ff(1.3).unwrap() - 33.0).abs() < 1e-12);
        assert!((cap.group_ff(2, 1.3).unwrap() - 31.0).abs() < 1e-12);
        assert!((cap.group_ff(0, 0.8).unwrap() - 2.4).abs() < 1e-12);
        assert!((cap.total_ff(0.8).unwrap() - 36.0).abs() < 1e-12);
        assert_eq!(cap.floor(), 0.8);
        assert!(cap.group_ff(4, 1.3).is_err());
    }

    #[test]
    fn bitline_cap_refuses_a_level_just_past_its_table() {
        let cap = cap_of(CAP_ROWS).unwrap();
        for v in [1.8 + 1e-9, 0.8 - 1e-9, f64::NAN] {
            assert!(cap.device_ff(v).unwrap_err().contains("outside"), "{}", v);
            assert!(cap.total_ff(v).is_err(), "{}", v);
        }
    }

    #[test]
    fn bitline_cap_rows_missing_or_garbled_fail() {
        let without = |device: &str| CAP_ROWS.lines().filter(|l| !l.contains(device)).map(|l| format!("{}\n", l)).collect::<String>();
        assert!(cap_of(&without("bitline_sense")).unwrap_err().contains("no bitline capacitance of bitline_sense"));
        assert!(cap_of(&without("bitline_read")).unwrap_err().contains("no bitline capacitance of bitline_read"));
        let wide = BitlineCap::from_facts(&Facts::parse(CAP_ROWS).unwrap(), "tt", 1.8, &sense_sizes(1.0, 0.5), 3.0);
        assert!(wide.unwrap_err().contains("W 1 um"));
        let other_corner = BitlineCap::from_facts(&Facts::parse(CAP_ROWS).unwrap(), "ff_hot", 1.89, &sense_sizes(0.55, 0.5), 3.0);
        assert!(other_corner.is_err());
        let garbled = CAP_ROWS.replacen("cbl_drop0.50\tbitline_precharge", "cbl_dropx\tbitline_precharge", 1);
        assert!(cap_of(&garbled).unwrap_err().contains("names no bitline level"));
        let twice = format!("{}{}", CAP_ROWS, "cbl_drop0.50\tbitline_capacitor\t4.00\t1.00\ttt\t31.5\tfF\n");
        assert!(cap_of(&twice).unwrap_err().contains("two values"));
        let uneven = without("cbl_drop0.50\tbitline_precharge");
        assert!(cap_of(&uneven).unwrap_err().contains("not those of"));
        let no_top = without("cbl_drop0.00");
        assert!(cap_of(&no_top).unwrap_err().contains("precharge level"));
        let negative = CAP_ROWS.replacen("\t0.6\tfF", "\t-0.6\tfF", 1);
        assert!(cap_of(&negative).unwrap_err().contains("not above zero"));
        let other_size = CAP_ROWS.replace("\t4.00\t1.00\t", "\t2.00\t1.00\t");
        assert!(cap_of(&other_size).unwrap_err().contains("bitline_capacitor"));
    }

    #[test]
    fn committed_bitline_cap_covers_every_corner_and_width() {
        let (facts, spec, _) = committed();
        for corner in &spec.corners {
            let table = ReadTable::from_facts(&facts, &corner.name).unwrap();
            let headroom = facts.get("vth", SENSE_DEVICE, SENSE_VTH_SIZE.0, SENSE_VTH_SIZE.1, &corner.name).unwrap() + HEADROOM_MARGIN_V;
            for (w, _) in facts.sizes("sigma_vth", SENSE_DEVICE).into_iter().filter(|(_, l)| (l - SENSE_L).abs() < 1e-6) {
                let cap = BitlineCap::from_facts(&facts, &corner.name, corner.vdd, &sense_sizes(w, SENSE_L), 3.0).unwrap();
                assert!(cap.device_ff(corner.vdd).is_ok(), "{} {}", corner.name, w);
                assert!(cap.floor().max(table.bl_floor()) + DEEP_MARGIN_V < headroom, "{} {}", corner.name, w);
            }
        }
    }

    #[test]
    fn stack_mismatch_bias_halfway_to_the_sae_point() {
        let bias = format!("bitline at VDD - {} V (halfway to the SAE point", SAE_DROP_V / 2.0);
        let point = format!("#   {} V down)", SAE_DROP_V);
        assert!(facts::SKY130A.contains(&bias) && facts::SKY130A.contains(&point), "{} / {}", bias, point);
    }

    // ------------------------------------------------------------------------------
    // Window
    // ------------------------------------------------------------------------------

    /// Bitline A at 1 V/ns from 1.8 V; the differential rises at 0.2 V/ns to
    /// 100 mV at 0.5 ns and falls back at 0.2 V/ns.
    fn triangle() -> Discharge {
        let n = 1200;
        let a: Vec<f64> = (0..n).map(|k| 1.8 - 0.001 * k as f64).collect();
        let d = |k: usize| {
            let t = 0.001 * k as f64;
            if t <= 0.5 { 0.2 * t } else { 0.1 - 0.2 * (t - 0.5) }
        };
        let b = (0..n).map(|k| a[k] + d(k)).collect();
        Discharge { step_ns: 0.001, a, b }
    }

    #[test]
    fn window_closed_by_the_differential_or_by_headroom() {
        // Differential under 50 mV at 0.75 ns, before the headroom level at 0.9 ns.
        // The SAE point 0.6 V down comes at 0.6 ns, where the differential is 80 mV.
        let w = sae_window(&triangle(), 1.8, 0.05, 0.9).unwrap();
        assert!((w.start_ns.unwrap() - 0.25).abs() < 1e-9);
        assert!((w.end_ns - 0.75).abs() < 1e-9);
        assert_eq!(w.end_by, Edge::Differential);
        assert!((w.sae_ns - 0.6).abs() < 1e-9 && (w.sae_mv - 80.0).abs() < 1e-6, "{:?}", w);
        assert!(w.open() && w.holds_sae());
        // Headroom level reached at 0.7 ns, before the differential falls
        let w = sae_window(&triangle(), 1.8, 0.05, 1.1).unwrap();
        assert!((w.end_ns - 0.7).abs() < 1e-9);
        assert_eq!(w.end_by, Edge::Headroom);
    }

    #[test]
    fn sae_point_just_inside_and_just_past() {
        assert_eq!(SAE_DROP_V, 0.6);
        // A trace that ends just above 1.2 V never reaches the SAE point; one just under it does
        let ends = |last: f64| Discharge { step_ns: 0.001, a: vec![1.8, 1.5, last], b: vec![1.8, 1.6, last + 0.1] };
        assert!(sae_point(&ends(1.2 + 1e-6), 1.8).unwrap_err().contains("SAE point"));
        let (t, d) = sae_point(&ends(1.2 - 1e-6), 1.8).unwrap();
        assert!(t > 0.0019 && t <= 0.002, "{}", t);
        assert!((d - 0.1).abs() < 1e-9);
        // The differential at SAE is taken 0.6 V down, not at 0.5 V, where it is larger
        let (t, d) = sae_point(&triangle(), 1.8).unwrap();
        assert!((t - 0.6).abs() < 1e-9 && (d - 0.08).abs() < 1e-9, "{} {}", t, d);
    }

    #[test]
    fn window_just_open_and_just_shut() {
        let open = sae_window(&triangle(), 1.8, 0.1 - 1e-6, 0.9).unwrap();
        assert!(open.open());
        let shut = sae_window(&triangle(), 1.8, 0.1 + 1e-6, 0.9).unwrap();
        assert!(!shut.open() && shut.start_ns.is_none() && !shut.holds_sae());
        // A differential rising at 50 mV/ns reaches 50 mV at 1.0 ns: after the
        // headroom level at 0.9 ns the window is shut, before the one at 1.1 ns open
        let slow = |headroom: f64| {
            let a: Vec<f64> = (0..1500).map(|k| 1.8 - 0.001 * k as f64).collect();
            let b = (0..1500).map(|k| a[k] + 0.00005 * k as f64).collect();
            sae_window(&Discharge { step_ns: 0.001, a, b }, 1.8, 0.05, headroom).unwrap()
        };
        assert!(slow(0.9).start_ns.is_none());
        assert!(slow(0.7).open());
        assert!(slow(0.8 - 1e-6).open());
        assert!(!slow(0.8 + 1e-6).open());
    }

    #[test]
    fn window_refuses_headroom_above_the_sae_point() {
        let sae = 1.8 - SAE_DROP_V;
        assert!(sae_window(&triangle(), 1.8, 0.05, sae - 1e-9).is_ok());
        assert!(sae_window(&triangle(), 1.8, 0.05, sae).is_err());
        let short = Discharge { step_ns: 0.001, a: vec![1.8, 1.7, 1.6], b: vec![1.8, 1.75, 1.7] };
        assert!(sae_window(&short, 1.8, 0.05, 0.9).is_err());
    }

    /// Bitline A at 1 V/ns; the differential is `first` at 0.1 ns, `second` at 0.3 ns and zero elsewhere.
    fn bumps(first: f64, second: f64) -> Discharge {
        let a: Vec<f64> = (0..400).map(|k| 1.8 - 0.001 * k as f64).collect();
        let d = |k: usize| match k {
            100 => first,
            300 => second,
            _ => 0.0,
        };
        Discharge { step_ns: 0.001, b: (0..400).map(|k| a[k] + d(k)).collect(), a }
    }

    #[test]
    fn largest_differential_in_both_orders() {
        let peak = largest_differential(&triangle(), 1.8);
        assert!((peak.fall_v - 0.5).abs() < 1e-9 && (peak.mv - 100.0).abs() < 1e-6 && peak.inside, "{:?}", peak);
        let first = largest_differential(&bumps(0.09, 0.08), 1.8);
        assert!((first.fall_v - 0.1).abs() < 1e-9 && (first.mv - 90.0).abs() < 1e-6);
        let second = largest_differential(&bumps(0.08, 0.09), 1.8);
        assert!((second.fall_v - 0.3).abs() < 1e-9 && (second.mv - 90.0).abs() < 1e-6);
        let tie = largest_differential(&bumps(0.09, 0.09), 1.8);
        assert!((tie.fall_v - 0.1).abs() < 1e-9);
        // Still rising at the end of the trace
        let a: Vec<f64> = (0..100).map(|k| 1.8 - 0.01 * k as f64).collect();
        let rising = Discharge { step_ns: 0.001, b: (0..100).map(|k| a[k] + 0.001 * k as f64).collect(), a };
        assert!(!largest_differential(&rising, 1.8).inside);
    }

    fn point(corner: &str, vcg: f64, start: Option<f64>, end: f64, ratio: f64) -> ReadPoint {
        ReadPoint {
            corner: corner.into(),
            vcg,
            vdd: 1.8,
            erased_ua: ratio,
            programmed_ua: 1.0,
            headroom: 0.8,
            window: SaeWindow { start_ns: start, end_ns: end, end_by: Edge::Headroom, sae_ns: 0.6, sae_mv: 100.0 },
            peak: Peak { fall_v: 0.8, mv: 120.0, inside: true },
        }
    }

    #[test]
    fn common_window_edges_in_both_orders() {
        let early_close = point("sf_cold", 1.5, Some(0.12), 0.48, 1.3);
        let late_open = point("ss_hot", 1.3, Some(0.27), 1.64, 1.5);
        for points in [vec![early_close.clone(), late_open.clone()], vec![late_open.clone(), early_close.clone()]] {
            let (opens, closes) = common_window(&points).unwrap();
            assert_eq!((opens.corner.as_str(), closes.corner.as_str()), ("ss_hot", "sf_cold"));
        }
        let shut = point("tt", 1.4, None, 0.5, 1.4);
        assert!(common_window(&[early_close, shut]).is_none());
        assert!(common_window(&[]).is_none());
    }

    #[test]
    fn least_ratio_in_both_orders() {
        let a = vec![(("tt".to_string(), 1.4), 1.403), (("ff_hot".to_string(), 1.5), 1.237)];
        let b: Vec<_> = a.iter().rev().cloned().collect();
        assert_eq!(least(&a).unwrap().0 .0, "ff_hot");
        assert_eq!(least(&b).unwrap().0 .0, "ff_hot");
        let tie = vec![(("first".to_string(), 1.3), 1.2), (("second".to_string(), 1.3), 1.2)];
        assert_eq!(least(&tie).unwrap().0 .0, "first");
        assert!(least::<(String, f64)>(&[]).is_none());
    }

    // ------------------------------------------------------------------------------
    // Sigma
    // ------------------------------------------------------------------------------

    #[test]
    fn offset_sigma_by_hand_from_the_matching_constants() {
        // At V_FG 1.25 V the committed stack rows give I = 9.4030 uA, sigma 3.1355 %
        // and dI/dV_FG = 32.809 uA/V: one cell 0.031355 x 9.4030 / 32.809 V = 8.9863 mV
        // at its FG. Pair at CG with alpha 0.91: sqrt 2 x 8.9863 / 0.91 = 13.965 mV.
        // Sense pair nfet_01v8 0.55/0.5, sigma_vth 12.474 mV, bitline gain 1.5:
        // sqrt 2 x 12.474 / 1.5 = 11.761 mV. Whole read path:
        // sqrt(13.965^2 + 11.761^2) = 18.258 mV.
        let (facts, _, _) = committed();
        let stack = StackMismatch::from_facts(&facts).unwrap();
        let cell = stack.sigma_fg_mv(1.25).unwrap();
        assert!((cell - 8.9863).abs() < 1e-3, "{}", cell);
        let cells = cells_sigma_mv(cell, 0.91);
        assert!((cells - 13.965).abs() < 1e-3, "{}", cells);
        let sigma_vth = facts.get("sigma_vth", "nfet_01v8", 0.55, 0.5, "tt").unwrap();
        assert!((sigma_vth - 12.474).abs() < 1e-3);
        let sense = sense_sigma_mv(sigma_vth, 1.5);
        assert!((sense - 11.761).abs() < 1e-3, "{}", sense);
        assert!((offset_sigma_mv(cells, sense) - 18.258).abs() < 1e-3);
        assert!((stack.sampling_error() - 0.0354).abs() < 1e-4);
    }

    #[test]
    fn stack_sigma_between_levels_and_past_them() {
        // 2 % of 10 uA over 40 uA/V = 5 mV; 1 % of 12 uA over 40 uA/V = 3 mV
        let s = StackMismatch::new(vec![(1.2, 10.0, 2.0, 40.0), (1.3, 12.0, 1.0, 40.0)], 400.0).unwrap();
        assert!((s.sigma_fg_mv(1.2).unwrap() - 5.0).abs() < 1e-12);
        assert!((s.sigma_fg_mv(1.25).unwrap() - 4.0).abs() < 1e-12);
        assert!((s.sigma_fg_mv(1.3).unwrap() - 3.0).abs() < 1e-12);
        assert!(s.sigma_fg_mv(1.2 - 1e-9).is_err());
        assert!(s.sigma_fg_mv(1.3 + 1e-9).is_err());
        assert!(StackMismatch::new(vec![(1.3, 12.0, 1.0, 40.0), (1.2, 10.0, 2.0, 40.0)], 400.0).is_err());
        assert!(StackMismatch::new(vec![(1.2, 10.0, 2.0, 40.0)], 400.0).is_err());
        assert!(StackMismatch::new(vec![(1.2, 10.0, 2.0, 0.0), (1.3, 12.0, 1.0, 40.0)], 400.0).is_err());
    }

    #[test]
    fn stack_rows_missing_or_garbled_fail() {
        let rows = "stack_samples\tread_stack\t1.00\t0.80\ttt\t400\tcount\n\
stack_current_fg1.20\tread_stack\t1.00\t0.80\ttt\t10.0\tuA\n\
stack_sigma_fg1.20\tread_stack\t1.00\t0.80\ttt\t2.0\t%\n\
stack_gm_fg1.20\tread_stack\t1.00\t0.80\ttt\t40.0\tuA/V\n\
stack_current_fg1.30\tread_stack\t1.00\t0.80\ttt\t12.0\tuA\n\
stack_sigma_fg1.30\tread_stack\t1.00\t0.80\ttt\t1.0\t%\n\
stack_gm_fg1.30\tread_stack\t1.00\t0.80\ttt\t40.0\tuA/V\n";
        let s = StackMismatch::from_facts(&Facts::parse(rows).unwrap()).unwrap();
        assert!((s.sigma_fg_mv(1.25).unwrap() - 4.0).abs() < 1e-12);
        let no_gm = rows.replace("stack_gm_fg1.30", "stack_gx_fg1.30");
        assert!(StackMismatch::from_facts(&Facts::parse(&no_gm).unwrap()).is_err());
        let no_count = rows.replace("stack_samples", "stack_count");
        assert!(StackMismatch::from_facts(&Facts::parse(&no_count).unwrap()).is_err());
        let one = rows.replace("\t400\t", "\t1\t");
        assert!(StackMismatch::from_facts(&Facts::parse(&one).unwrap()).is_err());
        let garbled = rows.replace("stack_current_fg1.30", "stack_current_fgx");
        assert!(StackMismatch::from_facts(&Facts::parse(&garbled).unwrap()).is_err());
    }

    fn option(w: f64, sigma_vth_mv: f64, gain: f64) -> SenseOption {
        SenseOption { w, sigma_vth_mv, gain }
    }

    #[test]
    fn narrowest_sense_pair_in_both_orders_and_at_its_share() {
        let narrow_first = [option(0.42, 16.8, 1.5), option(0.55, 12.474, 1.5), option(1.0, 7.5, 1.5)];
        let wide_first = [option(1.0, 7.5, 1.5), option(0.55, 12.474, 1.5), option(0.42, 16.8, 1.5)];
        for options in [&narrow_first[..], &wide_first[..]] {
            assert_eq!(narrowest_sense(options, 12.0).map(|o| o.w), Some(0.55));
            assert_eq!(narrowest_sense(options, 20.0).map(|o| o.w), Some(0.42));
        }
        // 0.55 um gives exactly sqrt 2 x 12.474 / 1.5 = 11.7606 mV
        let exact = sense_sigma_mv(12.474, 1.5);
        assert_eq!(narrowest_sense(&narrow_first, exact).map(|o| o.w), Some(0.55));
        assert_eq!(narrowest_sense(&narrow_first, exact - 1e-9).map(|o| o.w), Some(1.0));
        assert_eq!(narrowest_sense(&narrow_first, 1.0), None);
        // Each width is referred with its own gain: 0.42 um at a gain of 2.0
        // gives sqrt 2 x 16.8 / 2.0 = 11.879 mV, inside 12 mV
        let own_gain = [option(0.55, 12.474, 1.5), option(0.42, 16.8, 2.0)];
        assert_eq!(narrowest_sense(&own_gain, 12.0).map(|o| o.w), Some(0.42));
        assert!((own_gain[1].referred_mv() - 11.879).abs() < 1e-3);
    }

    #[test]
    fn bitline_gain_of_an_exponential_cell() {
        // I = I0 exp(k V_FG) at any bitline level: at the SAE point the
        // differential is 0.6 V x (1 - exp(-k alpha dVth)), whose slope at
        // dVth = 0 is 0.6 k alpha = 0.6 x 4 x 0.9 = 2.16
        let g = bitline_gain(&exponential(10.0, 4.0), &constant(10.0), 0.9, 1.3, 1.8).unwrap();
        assert!((g - 2.16).abs() < 2e-3, "{}", g);
        // Into C(V) = 10 + 10 V fF the charges keep the current ratio, so the slow
        // bitline's charge is r Q_A with Q_A = 10 x 0.6 + 5 (1.8^2 - 1.2^2) = 15 fF V
        // down to the SAE point 1.2 V, where C is 22 fF: the slope is k alpha Q_A / C
        // = 3.6 x 15 / 22 = 2.4545
        let g = bitline_gain(&exponential(10.0, 4.0), &linear(), 0.9, 1.3, 1.8).unwrap();
        assert!((g - 2.4545).abs() < 2e-3, "{}", g);
    }

    #[test]
    fn replica_fall_by_hand() {
        // A constant 10 uA into a constant 10 fF falls 1 V/ns: 1.8 V to 0.75 V in 1.05 ns
        let table = flat(10.0, 10.0);
        let cap = constant(10.0);
        let (t, slope) = replica_edge(&table, &cap, 1.2, 1.8, 0.75).unwrap();
        assert!((t - 1.05).abs() < 2e-3 && (slope - 1.0).abs() < 1e-6, "{} {}", t, slope);
        let (t, slope) = replica_edge(&table, &constant(20.0), 1.2, 1.8, 0.75).unwrap();
        assert!((t - 2.1).abs() < 4e-3 && (slope - 0.5).abs() < 1e-6, "{} {}", t, slope);
        for level in [1.8, 1.9, 0.2, 0.0] {
            assert!(replica_edge(&table, &cap, 1.2, 1.8, level).is_err(), "{}", level);
        }
    }

    #[test]
    fn replica_bitline_holds_the_scaled_capacitor_and_the_detector() {
        let facts = Facts::sky130a().unwrap();
        let sizes = sense_sizes(0.55, 0.5);
        let slice = BitlineCap::from_facts(&facts, "tt", 1.8, &sizes, 5.0).unwrap();
        let replica = BitlineCap::replica_from_facts(&facts, "tt", 1.8, &sizes, REPLICA_CAP, (3.0, 0.5), 5.0).unwrap();
        // Gate area over the slice's 4 um x 1 um
        let scale = to_um(REPLICA_CAP.w) * to_um(REPLICA_CAP.l) / 4.0;
        for v in [1.8, 1.5, 1.0] {
            assert!((replica.group_ff(2, v).unwrap() - scale * slice.group_ff(2, v).unwrap()).abs() < 1e-9);
            assert_eq!(replica.group_ff(0, v).unwrap(), slice.group_ff(0, v).unwrap());
            assert!(replica.group_ff(4, v).unwrap() > 0.0);
        }
        assert!(slice.group_ff(4, 1.8).is_err());
        assert!(replica.total_ff(1.8).unwrap() < slice.total_ff(1.8).unwrap());
        let larger = MosSize { w: 4000, l: 2000, ..REPLICA_CAP };
        assert!(BitlineCap::replica_from_facts(&facts, "tt", 1.8, &sizes, larger, (3.0, 0.5), 5.0).is_err());
        let same = MosSize { w: 2000, l: 1000, fingers: 2 };
        assert!(BitlineCap::replica_from_facts(&facts, "tt", 1.8, &sizes, same, (3.0, 0.5), 5.0).is_ok());
        assert!(BitlineCap::replica_from_facts(&facts, "tt", 1.8, &sizes, REPLICA_CAP, (2.5, 0.5), 5.0).is_err());
    }

    // ------------------------------------------------------------------------------
    // The read path
    // ------------------------------------------------------------------------------

    #[test]
    fn read_path_of_the_register() {
        let (facts, spec, sizing) = committed();
        let rp = read_path(&facts, &spec, &sizing, WIRE_ESTIMATE_FF, WIRE_SOURCE).unwrap();
        assert_eq!(rp.points.len(), spec.corners.len() * spec.cg_levels.len());
        assert!(rp.points.iter().all(|p| p.window.open() && p.ratio() > 1.0));
        let least_ratio = rp.points.iter().map(|p| p.ratio()).fold(f64::INFINITY, f64::min);
        assert_eq!(rp.least_ratio.2, least_ratio);
        assert!(rp.sense_options.iter().any(|o| o.w == rp.sense_w && o.gain == rp.gain));
        assert!(rp.sense_mv <= sizing.sigma_sense_mv && rp.cells_mv <= sizing.sigma_cells_mv);
        assert!((rp.offset_mv - rp.cells_mv.hypot(rp.sense_mv)).abs() < 1e-12);
        assert_eq!(rp.bitline.len(), spec.corners.len());
        for b in &rp.bitline {
            assert!((b.groups_vdd.iter().sum::<f64>() - b.device_vdd).abs() < 1e-9);
            assert!(b.device_sae > 0.0);
        }
        for p in &rp.points {
            assert!(p.peak.mv >= p.window.sae_mv - 1e-9, "{:?}", p);
        }
    }

    #[test]
    fn read_path_refuses_other_sizes_and_a_shut_window() {
        let (facts, spec, sizing) = committed();
        let wide = Sizing { fg_w: 2.0, ..sizing.clone() };
        assert!(read_path(&facts, &spec, &wide, 3.0, "test").unwrap_err().contains("characterised"));
        let mut long = sizing.clone();
        long.leakers.iter_mut().filter(|l| l.role == "read gate").for_each(|l| l.l = 1.0);
        assert!(read_path(&facts, &spec, &long, 3.0, "test").is_err());
        for c in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(read_path(&facts, &spec, &sizing, c, "test").is_err());
        }
        let strict = Spec { margin_mv: 500.0, ..spec.clone() };
        assert!(read_path(&facts, &spec, &sizing, 3.0, "test").is_ok());
        assert!(read_path(&facts, &strict, &sizing, 3.0, "test").unwrap_err().contains("shut"));
    }

    #[test]
    fn read_path_needs_the_bitline_capacitance_of_every_corner() {
        let (facts, spec, sizing) = committed();
        let mut missing = facts.clone();
        missing.rows.retain(|r| !(r.corner == "ff_hot" && r.device == "bitline_capacitor"));
        assert!(read_path(&missing, &spec, &sizing, 3.0, "test").unwrap_err().contains("bitline_capacitor"));
    }

    #[test]
    fn sense_share_just_met_and_just_missed() {
        let (facts, spec, sizing) = committed();
        let rp = read_path(&facts, &spec, &sizing, 3.0, "test").unwrap();
        let just = Sizing { sigma_sense_mv: rp.sense_mv, ..sizing.clone() };
        assert_eq!(read_path(&facts, &spec, &just, 3.0, "test").unwrap().sense_w, rp.sense_w);
        let under = Sizing { sigma_sense_mv: rp.sense_mv - 1e-6, ..sizing.clone() };
        assert!(read_path(&facts, &spec, &under, 3.0, "test").unwrap().sense_w > rp.sense_w);
        let cells = Sizing { sigma_cells_mv: rp.cells_mv - 1e-6, ..sizing.clone() };
        assert!(read_path(&facts, &spec, &cells, 3.0, "test").unwrap_err().contains("share"));
        let cells = Sizing { sigma_cells_mv: rp.cells_mv, ..sizing };
        assert!(read_path(&facts, &spec, &cells, 3.0, "test").is_ok());
    }
}
