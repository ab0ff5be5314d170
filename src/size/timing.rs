// ------------------------------------------------------------------------------
// size/timing.rs : restore path delay from the stage tables
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::facts::Facts;
use super::read::{ascending, bracket, replica_edge, BitlineCap, ReadTable};
use super::spec::Spec;
use super::{Sizing, THIN_W};
use crate::cells::control::{DETECT_P, REPLICA_CAP};
use crate::cells::register::{register_schematic, slice_net, BUSES};
use crate::cells::slice::SenseSizes;
use crate::circuit::{Device, Mos, MosModel, Subckt};
use crate::device::MosSize;
use crate::geom::{to_um, um};

/// The stage tables, gate and junction capacitance are characterised here.
pub const CORNER: &str = "tt";

/// The restore bench drives RE with a 50 ps ramp.
pub const INPUT_RAMP_PS: f64 = 50.0;

/// A linear ramp spends 0.8 of its time between 10 and 90 %.
pub const SLEW_SPAN: f64 = 0.8;

/// The restore time ends with the last Q at 10 % of the supply, half a
/// 10 to 90 % time after its half-supply crossing.
pub const Q_TAIL: f64 = 0.5;

pub const GATE_PREFIX: &str = "cgate_";
pub const JUNCTION: &str = "cjunction";

// ------------------------------------------------------------------------------
// Stage tables
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn index(self) -> usize {
        match self {
            Edge::Rise => 0,
            Edge::Fall => 1,
        }
    }
}

/// A characterised stage: W and L in um of its NMOS and PMOS, and the size
/// under which the table files its rows.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Unit {
    pub cell: &'static str,
    pub n: (f64, f64),
    pub p: (f64, f64),
    pub rows: (f64, f64),
}

pub const INVERTER: Unit = Unit { cell: "inverter", n: (0.42, 0.15), p: (0.42, 0.5), rows: (0.42, 0.15) };
pub const DELAY_STAGE: Unit = Unit { cell: "delay_stage", n: (0.42, 1.0), p: (0.42, 1.0), rows: (0.42, 1.0) };
pub const DETECTOR: Unit = Unit { cell: "detector", n: (0.42, 0.15), p: (3.0, 0.5), rows: (3.0, 0.5) };

/// Delay from the start of a linear input ramp to the output at half the
/// supply, and the output's 10 to 90 % time, both in ps, on a grid of the
/// load at the output (fF) and the input ramp (ps), for each output edge.
#[derive(Clone, Debug)]
pub struct StageTable {
    pub unit: Unit,
    loads: Vec<f64>,
    ramps: Vec<f64>,
    /// Delay and slew by edge, each a row per load and a column per ramp.
    delay: [Vec<Vec<f64>>; 2],
    slew: [Vec<Vec<f64>>; 2],
}

/// Kind, edge, load and ramp of a stage table row's quantity.
fn grid_point(quantity: &str) -> Option<(&str, Edge, f64, f64)> {
    let (kind, rest) = quantity.split_once('_')?;
    if kind != "delay" && kind != "slew" {
        return None;
    }
    let (edge, rest) = rest.split_once('_')?;
    let edge = match edge {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        _ => return None,
    };
    let (load, ramp) = rest.strip_prefix('c')?.split_once("_t")?;
    Some((kind, edge, load.parse().ok()?, ramp.parse().ok()?))
}

impl StageTable {
    pub fn new(unit: Unit, loads: Vec<f64>, ramps: Vec<f64>, delay: [Vec<Vec<f64>>; 2], slew: [Vec<Vec<f64>>; 2]) -> Result<StageTable, String> {
        if !ascending(&loads) || !ascending(&ramps) || loads[0] <= 0.0 || ramps[0] <= 0.0 {
            return Err(format!("stage table of {}: loads and ramps must be two or more, above zero, ascending", unit.cell));
        }
        for grid in delay.iter().chain(slew.iter()) {
            if grid.len() != loads.len() || grid.iter().any(|row| row.len() != ramps.len()) {
                return Err(format!("stage table of {}: every edge needs a value at every load and ramp", unit.cell));
            }
            if let Some(bad) = grid.iter().flatten().find(|v| !(v.is_finite() && **v > 0.0)) {
                return Err(format!("stage table of {}: {} ps is not above zero", unit.cell, bad));
            }
        }
        Ok(StageTable { unit, loads, ramps, delay, slew })
    }

    /// The delay and slew rows of `unit` at `corner`: every kind and edge at
    /// every load and ramp, each once.
    pub fn from_facts(facts: &Facts, unit: Unit, corner: &str) -> Result<StageTable, String> {
        let mut points: BTreeMap<(String, usize, u64, u64), f64> = BTreeMap::new();
        let (mut loads, mut ramps): (Vec<f64>, Vec<f64>) = (Vec::new(), Vec::new());
        let at_size = |r: &&super::facts::Fact| {
            r.device == unit.cell
                && r.corner == corner
                && (r.w_um - unit.rows.0).abs() < 1e-6
                && (r.l_um - unit.rows.1).abs() < 1e-6
        };
        for r in facts.rows.iter().filter(at_size) {
            let Some((kind, edge, load, ramp)) = grid_point(&r.quantity) else { continue };
            let key = (kind.to_string(), edge.index(), load.to_bits(), ramp.to_bits());
            if points.insert(key, r.value).is_some() {
                return Err(format!("device table: two values of {} of {} at {}", r.quantity, unit.cell, corner));
            }
            if !loads.contains(&load) {
                loads.push(load);
            }
            if !ramps.contains(&ramp) {
                ramps.push(ramp);
            }
        }
        if points.is_empty() {
            return Err(format!(
                "device table has no stage delays of {} at W {} um, L {} um, corner {}",
                unit.cell, unit.rows.0, unit.rows.1, corner
            ));
        }
        loads.sort_by(|a, b| a.total_cmp(b));
        ramps.sort_by(|a, b| a.total_cmp(b));
        let grid = |kind: &str, edge: Edge| -> Result<Vec<Vec<f64>>, String> {
            loads
                .iter()
                .map(|load| {
                    ramps
                        .iter()
                        .map(|ramp| {
                            points.get(&(kind.to_string(), edge.index(), load.to_bits(), ramp.to_bits())).copied().ok_or_else(|| {
                                format!(
                                    "device table has no {}_{}_c{}_t{} of {} at corner {}",
                                    kind,
                                    edge.name(),
                                    load,
                                    ramp,
                                    unit.cell,
                                    corner
                                )
                            })
                        })
                        .collect()
                })
                .collect()
        };
        let delay = [grid("delay", Edge::Rise)?, grid("delay", Edge::Fall)?];
        let slew = [grid("slew", Edge::Rise)?, grid("slew", Edge::Fall)?];
        StageTable::new(unit, loads, ramps, delay, slew)
    }

    /// Delay from the ramp's start and slew in ps, bilinear between the grid
    /// points. Nothing is taken past the grid.
    pub fn at(&self, edge: Edge, load_ff: f64, ramp_ps: f64) -> Result<(f64, f64), String> {
        let outside = || {
            format!(
                "{} of {} into {:.2} fF from a {:.0} ps ramp is outside the characterised {} to {} fF and {} to {} ps",
                edge.name(),
                self.unit.cell,
                load_ff,
                ramp_ps,
                self.loads[0],
                self.loads[self.loads.len() - 1],
                self.ramps[0],
                self.ramps[self.ramps.len() - 1]
            )
        };
        let (i, u) = bracket(&self.loads, load_ff).ok_or_else(outside)?;
        let (j, v) = bracket(&self.ramps, ramp_ps).ok_or_else(outside)?;
        let blend = |g: &Vec<Vec<f64>>| {
            (1.0 - u) * ((1.0 - v) * g[i][j] + v * g[i][j + 1]) + u * ((1.0 - v) * g[i + 1][j] + v * g[i + 1][j + 1])
        };
        Ok((blend(&self.delay[edge.index()]), blend(&self.slew[edge.index()])))
    }
}

/// Delay in ps of a stage `drive` times as wide as its table's, from its
/// input at half the supply to its output at half the supply, and the
/// output's 10 to 90 % time. A stage k times as wide drives k times the
/// load in the time of the table's, its own drains scaling with it.
pub fn stage_step(table: &StageTable, edge: Edge, load_ff: f64, drive: f64, ramp_ps: f64) -> Result<(f64, f64), String> {
    if !(drive.is_finite() && drive > 0.0) {
        return Err(format!("a stage of {} with a drive of {} is no stage", table.unit.cell, drive));
    }
    let (from_start, slew) = table.at(edge, load_ff / drive, ramp_ps)?;
    Ok((from_start - ramp_ps / 2.0, slew))
}

// ------------------------------------------------------------------------------
// Loads
// ------------------------------------------------------------------------------

/// Gate capacitance per um of W by device and L, for a rising and a falling
/// gate, and the junction of a drain end per um of W by device, in fF/um.
#[derive(Clone, Debug, Default)]
pub struct DeviceCaps {
    gates: Vec<(String, f64, f64, f64)>,
    junctions: Vec<(String, f64)>,
}

pub fn device_name(model: MosModel) -> &'static str {
    model.spice_name().trim_start_matches("sky130_fd_pr__")
}

impl DeviceCaps {
    pub fn from_facts(facts: &Facts, corner: &str) -> Result<DeviceCaps, String> {
        let mut caps = DeviceCaps::default();
        for r in facts.rows.iter().filter(|r| r.corner == corner) {
            if r.quantity == format!("{}rise", GATE_PREFIX) {
                let fall = facts.get(&format!("{}fall", GATE_PREFIX), &r.device, r.w_um, r.l_um, corner)?;
                caps.gates.push((r.device.clone(), r.l_um, r.value, fall));
            } else if r.quantity == JUNCTION {
                caps.junctions.push((r.device.clone(), r.value));
            }
        }
        if caps.gates.is_empty() || caps.junctions.is_empty() {
            return Err(format!("device table has no gate or junction capacitance at corner {}", corner));
        }
        Ok(caps)
    }

    /// Gate capacitance of a device W um wide that a rising or falling edge sees.
    pub fn gate_ff(&self, device: &str, w: f64, l: f64, edge: Edge) -> Result<f64, String> {
        let (_, _, rise, fall) = self
            .gates
            .iter()
            .find(|g| g.0 == device && (g.1 - l).abs() < 1e-6)
            .ok_or_else(|| format!("device table has no gate capacitance of {} at L {} um", device, l))?;
        Ok(w * if edge == Edge::Rise { rise } else { fall })
    }

    pub fn junction_ff(&self, device: &str, w: f64) -> Result<f64, String> {
        let (_, per_um) = self
            .junctions
            .iter()
            .find(|j| j.0 == device)
            .ok_or_else(|| format!("device table has no junction capacitance of {}", device))?;
        Ok(w * per_um)
    }
}

/// Capacitance at one node, in fF.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Load {
    pub gate_ff: f64,
    pub junction_ff: f64,
    pub wire_ff: f64,
}

impl Load {
    pub fn total(&self) -> f64 {
        self.gate_ff + self.junction_ff + self.wire_ff
    }
}

fn width_um(m: &Mos) -> f64 {
    to_um(m.w * m.fingers as i64)
}

/// The load of `net` for an edge: the gate of every device on it, the
/// junction of every drain and source end on it, and its wiring.
pub fn node_load(sc: &Subckt, net: &str, edge: Edge, caps: &DeviceCaps, wire_ff: f64) -> Result<Load, String> {
    let mut load = Load { wire_ff, ..Load::default() };
    let mut found = false;
    for Device::Mos(m) in &sc.devices {
        let device = device_name(m.model);
        if m.gate == net {
            load.gate_ff += caps.gate_ff(device, width_um(m), to_um(m.l), edge)?;
            found = true;
        }
        for end in [&m.drain, &m.source] {
            if end == net {
                load.junction_ff += caps.junction_ff(device, width_um(m))?;
                found = true;
            }
        }
    }
    if !found {
        return Err(format!("{}: no device on net {}", sc.name, net));
    }
    Ok(load)
}

/// The drive of a conducting path, in widths of the table's device of the
/// same polarity: the path's devices in series from `output` to the rail,
/// each at the table's L, one of them gated by `input`.
pub fn drive(sc: &Subckt, unit: Unit, edge: Edge, input: &str, output: &str, path: &[String]) -> Result<f64, String> {
    let (model, rail, (unit_w, unit_l)) = match edge {
        Edge::Rise => (MosModel::Pfet1v8, "VDD", unit.p),
        Edge::Fall => (MosModel::Nfet1v8, "VSS", unit.n),
    };
    if path.is_empty() {
        return Err(format!("the {} of {} has no path", edge.name(), output));
    }
    let mut node = output.to_string();
    let mut conductance = 0.0;
    let mut gated = false;
    for name in path {
        let m = sc
            .devices
            .iter()
            .map(|Device::Mos(m)| m)
            .find(|m| &m.name == name)
            .ok_or_else(|| format!("{}: no device {}", sc.name, name))?;
        if m.model != model || (to_um(m.l) - unit_l).abs() > 1e-6 {
            return Err(format!(
                "{} is not a {} of L {} um, so the {} table does not hold its {}",
                name,
                device_name(model),
                unit_l,
                unit.cell,
                edge.name()
            ));
        }
        node = if m.drain == node {
            m.source.clone()
        } else if m.source == node {
            m.drain.clone()
        } else {
            return Err(format!("{} does not continue the {} path of {} at {}", name, edge.name(), output, node));
        };
        conductance += 1.0 / width_um(m);
        gated |= m.gate == input;
    }
    if node != rail {
        return Err(format!("the {} path of {} ends at {}, not at {}", edge.name(), output, node, rail));
    }
    if !gated {
        return Err(format!("no device of the {} path of {} is gated by {}", edge.name(), output, input));
    }
    Ok(1.0 / conductance / unit_w)
}

// ------------------------------------------------------------------------------
// Path
// ------------------------------------------------------------------------------

/// One step of a timing path.
#[derive(Clone, Debug)]
pub enum Step {
    /// A gate whose output takes `edge` once `input` has switched.
    Gate { label: String, unit: Unit, input: String, output: String, edge: Edge, path: Vec<String> },
    /// The latest of several nets, as a node of its own.
    Latest { label: String, inputs: Vec<String>, output: String },
    /// The replica bitline, falling to half the supply from `input`.
    Replica { label: String, input: String, output: String },
}

impl Step {
    pub fn output(&self) -> &str {
        match self {
            Step::Gate { output, .. } | Step::Latest { output, .. } | Step::Replica { output, .. } => output,
        }
    }
}

/// Arrival of one node at half the supply, with its ramp.
#[derive(Clone, Debug)]
pub struct Arrival {
    pub label: String,
    pub net: String,
    pub edge: Option<Edge>,
    /// The table and drive of a gate.
    pub stage: Option<(&'static str, f64)>,
    pub load: Load,
    pub ramp_in_ps: f64,
    pub delay_ps: f64,
    pub slew_ps: f64,
    pub ns: f64,
    /// The input that set the node's time.
    pub from: String,
}

impl Arrival {
    /// The linear ramp from rail to rail with the node's 10 to 90 % time.
    pub fn ramp_ps(&self) -> f64 {
        self.slew_ps / SLEW_SPAN
    }
}

/// What a path needs beyond its steps.
pub struct Context<'a> {
    pub tables: &'a [StageTable],
    pub caps: &'a DeviceCaps,
    pub schematic: &'a Subckt,
    /// Wiring of every gate's output, in fF.
    pub wires: &'a BTreeMap<String, f64>,
    /// The replica's fall to half the supply in ns and its slope there in V/ns.
    pub replica: (f64, f64),
    pub vdd: f64,
}

/// Every node of `steps` in order, from `start` switching at 0 ns with a ramp
/// of `ramp_ps`.
pub fn propagate(steps: &[Step], start: &str, ramp_ps: f64, cx: &Context) -> Result<Vec<Arrival>, String> {
    let mut out: Vec<Arrival> = vec![Arrival {
        label: "input".into(),
        net: start.to_string(),
        edge: Some(Edge::Rise),
        stage: None,
        load: Load::default(),
        ramp_in_ps: ramp_ps,
        delay_ps: 0.0,
        slew_ps: ramp_ps * SLEW_SPAN,
        ns: 0.0,
        from: start.to_string(),
    }];
    for step in steps {
        let find = |net: &str, list: &[Arrival]| -> Result<Arrival, String> {
            list.iter().rev().find(|a| a.net == net).cloned().ok_or_else(|| format!("{} has no time before {}", net, step.output()))
        };
        let arrival = match step {
            Step::Gate { label, unit, input, output, edge, path } => {
                let before = find(input, &out)?;
                let table = cx
                    .tables
                    .iter()
                    .find(|t| t.unit == *unit)
                    .ok_or_else(|| format!("no stage table of {}", unit.cell))?;
                let wire = *cx.wires.get(output).ok_or_else(|| format!("no wiring of {}", output))?;
                let load = node_load(cx.schematic, output, *edge, cx.caps, wire)?;
                let k = drive(cx.schematic, *unit, *edge, input, output, path)?;
                let ramp_in = before.ramp_ps();
                let (delay_ps, slew_ps) = stage_step(table, *edge, load.total(), k, ramp_in)
                    .map_err(|e| format!("{} ({}): {}", label, output, e))?;
                Arrival {
                    label: label.clone(),
                    net: output.clone(),
                    edge: Some(*edge),
                    stage: Some((unit.cell, k)),
                    load,
                    ramp_in_ps: ramp_in,
                    delay_ps,
                    slew_ps,
                    ns: before.ns + delay_ps * 1e-3,
                    from: input.clone(),
                }
            }
            Step::Latest { label, inputs, output } => {
                let mut latest: Option<Arrival> = None;
                for input in inputs {
                    let a = find(input, &out)?;
                    if latest.as_ref().map_or(true, |l| a.ns > l.ns) {
                        latest = Some(a);
                    }
                }
                let latest = latest.ok_or_else(|| format!("{} has no inputs", label))?;
                Arrival {
                    label: label.clone(),
                    net: output.clone(),
                    stage: None,
                    load: Load::default(),
                    delay_ps: 0.0,
                    from: latest.net.clone(),
                    ..latest
                }
            }
            Step::Replica { label, input, output } => {
                let before = find(input, &out)?;
                let (fall_ns, slope) = cx.replica;
                if !(fall_ns > 0.0 && slope > 0.0) {
                    return Err(format!("the replica's fall {} ns at {} V/ns is no fall", fall_ns, slope));
                }
                let ramp = cx.vdd / slope * 1e3;
                Arrival {
                    label: label.clone(),
                    net: output.clone(),
                    edge: Some(Edge::Fall),
                    stage: None,
                    load: Load::default(),
                    ramp_in_ps: 0.0,
                    delay_ps: fall_ns * 1e3,
                    slew_ps: ramp * SLEW_SPAN,
                    ns: before.ns + fall_ns,
                    from: input.clone(),
                }
            }
        };
        out.push(arrival);
    }
    Ok(out)
}

/// RE to the last Q at 10 % of the supply, in ns: the last node's half-supply
/// time and half its 10 to 90 % time.
pub fn restore_delay_ns(arrivals: &[Arrival]) -> Result<f64, String> {
    let last = arrivals.last().ok_or("no node on the restore path")?;
    if last.edge != Some(Edge::Fall) {
        return Err(format!("the restore path ends on {}, which does not fall", last.net));
    }
    Ok(last.ns + Q_TAIL * last.slew_ps * 1e-3)
}

// ------------------------------------------------------------------------------
// The restore path of the register
// ------------------------------------------------------------------------------

/// Where the drawn wiring of a net lies: its part in nvctrl, its part in one
/// slice with the number of slices it crosses, its part in nvreplica.
#[derive(Clone, Debug, PartialEq)]
pub struct Wiring {
    pub net: String,
    pub control: Option<String>,
    pub slice: Option<(String, usize)>,
    pub replica: Option<String>,
}

/// Nets of the last slice on the path, by their slice names.
pub const SLICE_NETS: [&str; 3] = ["R_B", "QN", "Q"];

fn bit_net(bits: usize, name: &str) -> String {
    let bit = bits.saturating_sub(1).to_string();
    slice_net(name, &bit, &format!("D{}", bit), &format!("Q{}", bit))
}

fn gate(label: &str, unit: Unit, input: &str, output: &str, edge: Edge, path: &[&str]) -> Step {
    Step::Gate {
        label: label.to_string(),
        unit,
        input: input.to_string(),
        output: output.to_string(),
        edge,
        path: path.iter().map(|p| p.to_string()).collect(),
    }
}

/// The restore path of a register of `bits` slices from RE rising to Q of the
/// last slice falling. The read starts with the latest of PRE_B, SG and RE_L.
/// SAE_K, not the SAE bus, starts the delay line; SAE is a branch.
pub fn restore_steps(bits: usize) -> Vec<Step> {
    let bit = bits.saturating_sub(1).to_string();
    let own = |name: &str| format!("{}{}", name, bit);
    let [r_b, qn, q] = SLICE_NETS.map(|n| bit_net(bits, n));
    let (grna, grnb, gnpa, gqna, gqnb) = (own("GRNA"), own("GRNB"), own("GNPA"), own("GQNA"), own("GQNB"));
    use Edge::{Fall, Rise};
    vec![
        gate("Decode NAND4", INVERTER, "RE", "RE_OKB", Fall, &["DRNA", "DRNB", "DRNC", "DRND"]),
        gate("Read inverter", INVERTER, "RE_OKB", "RE_OK", Rise, &["IROP"]),
        gate("Read gate AOI21", INVERTER, "RE_OK", "RE_LB", Fall, &["GRENA", "GRENB"]),
        gate("RE_L driver", INVERTER, "RE_LB", "RE_L", Rise, &["BREP"]),
        gate("PRE_B driver", INVERTER, "RE_OKB", "PRE_B", Rise, &["BPRP"]),
        gate("Source gate NAND3", INVERTER, "RE_OKB", "SG_P", Rise, &["GSPB"]),
        gate("Source gate inverter", INVERTER, "SG_P", "SG_N", Fall, &["ISGN"]),
        gate("SG driver", INVERTER, "SG_N", "SG", Rise, &["BSGP"]),
        Step::Latest {
            label: "Read start".into(),
            inputs: vec!["PRE_B".into(), "SG".into(), "RE_L".into()],
            output: "READ".into(),
        },
        Step::Replica { label: "Replica bitline to VDD / 2".into(), input: "READ".into(), output: "RBLR".into() },
        gate("Replica detector", DETECTOR, "RBLR", "TRIP", Rise, &["IDTP"]),
        gate("SAE latch", INVERTER, "TRIP", "SAE_N", Fall, &["MLS", "MLE"]),
        gate("SAE driver", INVERTER, "SAE_N", "SAE", Rise, &["BSAEP"]),
        gate("SAE_K inverter", INVERTER, "SAE_N", "SAE_K", Rise, &["ILKP"]),
        gate("Delay line 1", DELAY_STAGE, "SAE_K", "DL1", Fall, &["ID1N"]),
        gate("Delay line 2", DELAY_STAGE, "DL1", "DL2", Rise, &["ID2P"]),
        gate("Delay line 3", DELAY_STAGE, "DL2", "DL3", Fall, &["ID3N"]),
        gate("Delay line 4", DELAY_STAGE, "DL3", "DL4", Rise, &["ID4P"]),
        gate("Capture NAND2", INVERTER, "DL4", "CAP_B", Fall, &["GCNA", "GCNB"]),
        gate("CAP driver", INVERTER, "CAP_B", "CAP", Rise, &["BCAPP"]),
        gate("Restore NAND2 to R_B", INVERTER, "CAP", &r_b, Fall, &[grna.as_str(), grnb.as_str()]),
        gate("Restore NAND2 to QN", INVERTER, &r_b, &qn, Rise, &[gnpa.as_str()]),
        gate("Restore NAND2 to Q", INVERTER, &qn, &q, Fall, &[gqna.as_str(), gqnb.as_str()]),
    ]
}

/// The drawn parts of every gate output of the path and of the replica
/// bitline. A bus crosses the replica and every slice.
pub fn restore_wiring(bits: usize) -> Vec<Wiring> {
    let mut out = Vec::new();
    for step in restore_steps(bits) {
        let Step::Gate { output, .. } = step else { continue };
        let wiring = if let Some((port, _)) = BUSES.iter().find(|(_, bus)| *bus == output) {
            Wiring { net: output.clone(), control: Some(output.clone()), slice: Some((port.to_string(), bits + 1)), replica: None }
        } else if let Some(inner) = SLICE_NETS.iter().find(|n| bit_net(bits, n) == output) {
            Wiring { net: output.clone(), control: None, slice: Some((inner.to_string(), 1)), replica: None }
        } else {
            Wiring { net: output.clone(), control: Some(output.clone()), slice: None, replica: None }
        };
        out.push(wiring);
    }
    out.push(Wiring { net: "RBLR".into(), control: Some("RBLR".into()), slice: None, replica: Some("RBL".into()) });
    out
}

/// The restore delay of the register at tt and every node of its path.
#[derive(Clone, Debug)]
pub struct Restore {
    pub arrivals: Vec<Arrival>,
    pub delay_ns: f64,
    pub wire_source: String,
    /// The replica's bitline: FG level, wiring, devices at the precharge
    /// level, and its fall to half the supply with the slope there.
    pub read_fg: f64,
    pub replica_wire_ff: f64,
    pub replica_device_ff: f64,
    pub replica_fall_ns: f64,
    pub replica_slope: f64,
}

impl Restore {
    /// The half-supply time of a node of the path, in ns.
    pub fn at(&self, net: &str) -> Result<f64, String> {
        self.arrivals
            .iter()
            .find(|a| a.net == net)
            .map(|a| a.ns)
            .ok_or_else(|| format!("{} is not on the restore path", net))
    }
}

/// RE to the last Q of a register of `bits` slices at tt, each stage in its
/// table at its load over its drive, `wires` the drawn wiring of every gate
/// output and of the replica bitline RBLR. The replica bitline falls from
/// the precharge level with its erased cell at the read bias from the read
/// start.
pub fn restore(
    facts: &Facts,
    spec: &Spec,
    sizing: &Sizing,
    sense: &SenseSizes,
    bits: usize,
    wires: &BTreeMap<String, f64>,
    wire_source: &str,
) -> Result<Restore, String> {
    let tt = spec.corner(CORNER)?;
    let table = ReadTable::from_facts(facts, CORNER)?;
    let replica_wire_ff = *wires.get("RBLR").ok_or("no wiring of RBLR")?;
    let detector = (to_um(DETECT_P.w), to_um(DETECT_P.l));
    let replica = BitlineCap::replica_from_facts(facts, CORNER, tt.vdd, sense, REPLICA_CAP, detector, replica_wire_ff)?;
    let read_fg = sizing.alpha * tt.vcg;
    let (replica_fall_ns, replica_slope) = replica_edge(&table, &replica, read_fg, tt.vdd, tt.vdd / 2.0)?;

    let tables = [INVERTER, DELAY_STAGE, DETECTOR]
        .iter()
        .map(|u| StageTable::from_facts(facts, *u, CORNER))
        .collect::<Result<Vec<_>, _>>()?;
    let caps = DeviceCaps::from_facts(facts, CORNER)?;
    let thin = MosSize { w: um(THIN_W), l: um(sizing.thin_l()?), fingers: 1 };
    let schematic = register_schematic("nvreg", bits, thin, sense);
    let cx = Context {
        tables: &tables,
        caps: &caps,
        schematic: &schematic,
        wires,
        replica: (replica_fall_ns, replica_slope),
        vdd: tt.vdd,
    };
    let arrivals = propagate(&restore_steps(bits), "RE", INPUT_RAMP_PS, &cx)?;
    let delay_ns = restore_delay_ns(&arrivals)?;
    Ok(Restore {
        arrivals,
        delay_ns,
        wire_source: wire_source.to_string(),
        read_fg,
        replica_wire_ff,
        replica_device_ff: replica.device_ff(tt.vdd)?,
        replica_fall_ns,
        replica_slope,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::control::DELAY;
    use crate::device::mos_device;
    use crate::size::{size, Request};

    const UNIT: Unit = Unit { cell: "unit", n: (0.42, 0.15), p: (0.42, 0.5), rows: (0.42, 0.15) };

    /// Delay from the ramp's start 10 ps + 10 ps/fF + 0.6 of the ramp, slew
    /// 20 ps + 20 ps/fF, the same for both edges: bilinear holds it exactly.
    fn linear() -> StageTable {
        let (loads, ramps) = (vec![1.0, 10.0, 100.0], vec![10.0, 100.0, 1000.0]);
        let delay: Vec<Vec<f64>> = loads.iter().map(|c| ramps.iter().map(|t| 10.0 + 10.0 * c + 0.6 * t).collect()).collect();
        let slew: Vec<Vec<f64>> = loads.iter().map(|c| ramps.iter().map(|_| 20.0 + 20.0 * c).collect()).collect();
        StageTable::new(UNIT, loads, ramps, [delay.clone(), delay], [slew.clone(), slew]).unwrap()
    }

    fn caps() -> DeviceCaps {
        DeviceCaps {
            gates: vec![("nfet_01v8".into(), 0.15, 1.0, 2.0), ("pfet_01v8".into(), 0.5, 3.0, 1.0)],
            junctions: vec![("nfet_01v8".into(), 0.5), ("pfet_01v8".into(), 0.25)],
        }
    }

    fn mos(w: i64, l: i64) -> MosSize {
        MosSize { w, l, fingers: 1 }
    }

    /// An inverter of the unit's sizes, `times` as wide.
    fn inverter(sc: &mut Subckt, name: &str, a: &str, y: &str, times: i64) {
        sc.add(Device::Mos(mos_device(&format!("{}N", name), MosModel::Nfet1v8, mos(420 * times, 150), [y, a, "VSS", "VSS"])));
        sc.add(Device::Mos(mos_device(&format!("{}P", name), MosModel::Pfet1v8, mos(420 * times, 500), [y, a, "VDD", "VDD"])));
    }

    #[test]
    fn table_rows_by_hand() {
        let t = linear();
        let (d, s) = t.at(Edge::Rise, 10.0, 100.0).unwrap();
        assert!((d - 170.0).abs() < 1e-9 && (s - 220.0).abs() < 1e-9);
        let (d, _) = t.at(Edge::Fall, 55.0, 550.0).unwrap();
        assert!((d - (10.0 + 550.0 + 330.0)).abs() < 1e-9, "{}", d);
        // Just past each end of both axes
        for (c, r) in [(1.0 - 1e-9, 100.0), (100.0 + 1e-9, 100.0), (10.0, 10.0 - 1e-9), (10.0, 1000.0 + 1e-9)] {
            assert!(t.at(Edge::Rise, c, r).is_err(), "{} {}", c, r);
        }
        assert!(t.at(Edge::Rise, 1.0, 1000.0).is_ok() && t.at(Edge::Rise, 100.0, 10.0).is_ok());
    }

    #[test]
    fn stage_step_by_hand() {
        let t = linear();
        // 20 fF over a drive of 2 is the table's 10 fF: 10 + 100 + 60 ps from the
        // ramp's start, less half of the 100 ps ramp
        let (d, s) = stage_step(&t, Edge::Fall, 20.0, 2.0, 100.0).unwrap();
        assert!((d - 120.0).abs() < 1e-9 && (s - 220.0).abs() < 1e-9, "{} {}", d, s);
        // Doubled load, longer delay
        let (twice, _) = stage_step(&t, Edge::Fall, 40.0, 2.0, 100.0).unwrap();
        assert!((twice - 220.0).abs() < 1e-9, "{}", twice);
        for k in [0.0, -1.0, f64::NAN] {
            assert!(stage_step(&t, Edge::Fall, 20.0, k, 100.0).is_err());
        }
    }

    #[test]
    fn table_rows_missing_or_garbled_fail() {
        let mut text = String::new();
        for kind in ["delay", "slew"] {
            for edge in ["rise", "fall"] {
                for c in [1, 10] {
                    for t in [20, 300] {
                        text.push_str(&format!("{}_{}_c{}_t{}\tinverter\t0.42\t0.15\ttt\t{}\tps\n", kind, edge, c, t, 100 + c + t));
                    }
                }
            }
        }
        let good = Facts::parse(&text).unwrap();
        let table = StageTable::from_facts(&good, INVERTER, "tt").unwrap();
        assert_eq!(table.at(Edge::Rise, 10.0, 300.0).unwrap(), (410.0, 410.0));
        assert!(StageTable::from_facts(&good, INVERTER, "ss_hot").is_err());
        assert!(StageTable::from_facts(&good, DELAY_STAGE, "tt").is_err());
        let missing = Facts::parse(&text.replacen("slew_fall_c10_t300", "slew_fall_c10_tx", 1)).unwrap();
        assert!(StageTable::from_facts(&missing, INVERTER, "tt").unwrap_err().contains("slew_fall_c10_t300"));
        let twice = Facts::parse(&format!("{}delay_rise_c1_t20\tinverter\t0.42\t0.15\ttt\t5\tps\n", text)).unwrap();
        assert!(StageTable::from_facts(&twice, INVERTER, "tt").unwrap_err().contains("two values"));
        let negative = Facts::parse(&text.replacen("\t121\t", "\t-121\t", 1)).unwrap();
        assert!(StageTable::from_facts(&negative, INVERTER, "tt").is_err());
    }

    #[test]
    fn load_of_a_node_by_hand() {
        let mut sc = Subckt::new("t", &[]);
        inverter(&mut sc, "A", "IN", "X", 1);
        inverter(&mut sc, "B", "X", "Y", 2);
        // Rising X: gates of B, 0.84 um at 1.0 and 0.84 um at 3.0 fF/um; drains of
        // A, 0.42 um at 0.5 and at 0.25 fF/um; 2 fF of wiring
        let load = node_load(&sc, "X", Edge::Rise, &caps(), 2.0).unwrap();
        assert!((load.gate_ff - 3.36).abs() < 1e-9 && (load.junction_ff - 0.315).abs() < 1e-9, "{:?}", load);
        assert!((load.total() - 5.675).abs() < 1e-9);
        let falling = node_load(&sc, "X", Edge::Fall, &caps(), 2.0).unwrap();
        assert!((falling.gate_ff - 2.52).abs() < 1e-9);
        assert!(node_load(&sc, "Z", Edge::Rise, &caps(), 0.0).is_err());
        let mut other = sc.clone();
        other.add(Device::Mos(mos_device("C", MosModel::Nfet1v8, mos(420, 500), ["VSS", "X", "VSS", "VSS"])));
        assert!(node_load(&other, "X", Edge::Rise, &caps(), 0.0).unwrap_err().contains("L 0.5"));
    }

    #[test]
    fn drive_of_a_path_by_hand() {
        let mut sc = Subckt::new("t", &[]);
        inverter(&mut sc, "A", "IN", "X", 3);
        sc.add(Device::Mos(mos_device("N1", MosModel::Nfet1v8, mos(840, 150), ["Y", "IN", "M", "VSS"])));
        sc.add(Device::Mos(mos_device("N2", MosModel::Nfet1v8, mos(840, 150), ["M", "B", "VSS", "VSS"])));
        let path = |names: &[&str]| names.iter().map(|n| n.to_string()).collect::<Vec<_>>();
        assert!((drive(&sc, UNIT, Edge::Rise, "IN", "X", &path(&["AP"])).unwrap() - 3.0).abs() < 1e-9);
        // Two 0.84 um in series drive as one 0.42 um
        assert!((drive(&sc, UNIT, Edge::Fall, "IN", "Y", &path(&["N1", "N2"])).unwrap() - 1.0).abs() < 1e-9);
        assert!((drive(&sc, UNIT, Edge::Fall, "B", "Y", &path(&["N1", "N2"])).unwrap() - 1.0).abs() < 1e-9);
        assert!(drive(&sc, UNIT, Edge::Fall, "IN", "Y", &path(&["N1"])).unwrap_err().contains("ends at M"));
        assert!(drive(&sc, UNIT, Edge::Fall, "IN", "Y", &path(&["N2", "N1"])).is_err());
        assert!(drive(&sc, UNIT, Edge::Fall, "C", "Y", &path(&["N1", "N2"])).unwrap_err().contains("gated"));
        assert!(drive(&sc, UNIT, Edge::Rise, "IN", "X", &path(&["AN"])).is_err());
        assert!(drive(&sc, UNIT, Edge::Rise, "IN", "X", &path(&["none"])).is_err());
        assert!(drive(&sc, DELAY_STAGE, Edge::Rise, "IN", "X", &path(&["AP"])).unwrap_err().contains("L 1"));
    }

    /// A chain IN, X, Y with branches P and Q off X, each of its own load.
    fn branches(p_times: i64, q_times: i64) -> (Subckt, Vec<Step>) {
        let mut sc = Subckt::new("t", &[]);
        inverter(&mut sc, "A", "IN", "X", 1);
        inverter(&mut sc, "B", "X", "P", 1);
        inverter(&mut sc, "C", "X", "Q", 1);
        inverter(&mut sc, "LP", "P", "LOADP", p_times);
        inverter(&mut sc, "LQ", "Q", "LOADQ", q_times);
        inverter(&mut sc, "D", "J", "Y", 1);
        inverter(&mut sc, "LY", "Y", "LOADY", 1);
        let steps = vec![
            gate("a", UNIT, "IN", "X", Edge::Fall, &["AN"]),
            gate("b", UNIT, "X", "P", Edge::Rise, &["BP"]),
            gate("c", UNIT, "X", "Q", Edge::Rise, &["CP"]),
            Step::Latest { label: "join".into(), inputs: vec!["P".into(), "Q".into()], output: "J".into() },
            gate("d", UNIT, "J", "Y", Edge::Fall, &["DN"]),
        ];
        (sc, steps)
    }

    fn run(sc: &Subckt, steps: &[Step]) -> Vec<Arrival> {
        let tables = [linear()];
        let caps = caps();
        let wires: BTreeMap<String, f64> = ["X", "P", "Q", "Y"].iter().map(|n| (n.to_string(), 1.0)).collect();
        let cx = Context { tables: &tables, caps: &caps, schematic: sc, wires: &wires, replica: (1.0, 0.5), vdd: 1.8 };
        propagate(steps, "IN", 100.0, &cx).unwrap()
    }

    #[test]
    fn restore_delay_by_hand() {
        let (sc, steps) = branches(1, 1);
        let arrivals = run(&sc, &steps);
        // X falls: gates of B and C at 2.0 fF/um and 1.0 fF/um, 0.42 um each, 2.52 fF;
        // drains of A 0.315 fF; wire 1 fF; 3.835 fF. Ramp 100 ps:
        // 10 + 38.35 + 60 - 50 = 58.35 ps, slew 20 + 76.7 = 96.7 ps
        let x = &arrivals[1];
        assert!((x.load.total() - 3.835).abs() < 1e-9 && (x.delay_ps - 58.35).abs() < 1e-9, "{:?}", x);
        // P rises from X's ramp of 96.7 / 0.8 = 120.875 ps: load 4 x 0.42 + 0.315 + 1 =
        // 2.995 fF; 10 + 29.95 + 72.525 - 60.4375 = 52.0375 ps
        let p = &arrivals[2];
        assert!((p.delay_ps - 52.0375).abs() < 1e-9, "{:?}", p);
        // Y falls after the join, from P's slew 20 + 59.9 = 79.9 ps, ramp 99.875 ps:
        // gates of LY 0.84 + 0.42 fF, drains of D 0.315 fF, wire 1 fF, 2.575 fF;
        // 10 + 25.75 + 59.925 - 49.9375 = 45.7375 ps, slew 20 + 51.5 = 71.5 ps
        let y = arrivals.last().unwrap();
        assert!((y.load.total() - 2.575).abs() < 1e-9 && (y.delay_ps - 45.7375).abs() < 1e-9, "{:?}", y);
        assert!((y.slew_ps - 71.5).abs() < 1e-9);
        let half = (58.35 + 52.0375 + 45.7375) * 1e-3;
        assert!((y.ns - half).abs() < 1e-12);
        // To 10 % of the supply: half the slew later
        assert!((restore_delay_ns(&arrivals).unwrap() - (half + 0.5 * 71.5e-3)).abs() < 1e-12);
    }

    #[test]
    fn doubled_load_is_slower() {
        let (sc, steps) = branches(1, 1);
        let base = restore_delay_ns(&run(&sc, &steps)).unwrap();
        let mut heavy = sc.clone();
        inverter(&mut heavy, "LY2", "Y", "LOADY2", 1);
        assert!(restore_delay_ns(&run(&heavy, &steps)).unwrap() > base);
    }

    #[test]
    fn latest_branch_in_both_orders() {
        // The branch with the heavier load sets the join, wherever it stands
        for (p, q, slow) in [(3, 1, "P"), (1, 3, "Q")] {
            let (sc, steps) = branches(p, q);
            let arrivals = run(&sc, &steps);
            let join = arrivals.iter().find(|a| a.net == "J").unwrap();
            let slowest = arrivals.iter().filter(|a| a.net == "P" || a.net == "Q").map(|a| a.ns).fold(0.0, f64::max);
            assert_eq!(join.from, slow);
            assert_eq!(join.ns, slowest);
        }
        let (sc, mut steps) = branches(1, 1);
        steps[3] = Step::Latest { label: "join".into(), inputs: vec!["P".into(), "R".into()], output: "J".into() };
        let tables = [linear()];
        let wires: BTreeMap<String, f64> = ["X", "P", "Q", "Y"].iter().map(|n| (n.to_string(), 1.0)).collect();
        let caps = caps();
        let cx = Context { tables: &tables, caps: &caps, schematic: &sc, wires: &wires, replica: (1.0, 0.5), vdd: 1.8 };
        assert!(propagate(&steps, "IN", 100.0, &cx).unwrap_err().contains("R has no time"));
    }

    #[test]
    fn missing_wiring_or_a_rising_end_fails() {
        let (sc, steps) = branches(1, 1);
        let tables = [linear()];
        let caps = caps();
        let wires: BTreeMap<String, f64> = ["X", "P", "Q"].iter().map(|n| (n.to_string(), 1.0)).collect();
        let cx = Context { tables: &tables, caps: &caps, schematic: &sc, wires: &wires, replica: (1.0, 0.5), vdd: 1.8 };
        assert!(propagate(&steps, "IN", 100.0, &cx).unwrap_err().contains("no wiring of Y"));
        let arrivals = run(&sc, &steps[..3]);
        assert!(restore_delay_ns(&arrivals).is_err());
        assert!(restore_delay_ns(&[]).is_err());
    }

    #[test]
    fn replica_step_by_hand() {
        let (sc, _) = branches(1, 1);
        let steps = vec![Step::Replica { label: "r".into(), input: "IN".into(), output: "RBL".into() }];
        let arrivals = run(&sc, &steps);
        // 1 ns to VDD / 2 at 0.5 V/ns: a 3.6 ns ramp, slew 2.88 ns
        assert!((arrivals[1].ns - 1.0).abs() < 1e-12 && (arrivals[1].ramp_ps() - 3600.0).abs() < 1e-9);
    }

    #[test]
    fn units_are_the_drawn_sizes() {
        let logic = SenseSizes::default();
        assert_eq!((to_um(logic.logic_n.w), to_um(logic.logic_n.l)), INVERTER.n);
        assert_eq!((to_um(logic.logic_p.w), to_um(logic.logic_p.l)), INVERTER.p);
        assert_eq!((to_um(DELAY.w), to_um(DELAY.l)), DELAY_STAGE.n);
        assert_eq!((to_um(DELAY.w), to_um(DELAY.l)), DELAY_STAGE.p);
        assert_eq!((to_um(DETECT_P.w), to_um(DETECT_P.l)), DETECTOR.p);
    }

    #[test]
    fn every_step_of_the_register_drives_and_loads() {
        let facts = Facts::sky130a().unwrap();
        let caps = DeviceCaps::from_facts(&facts, CORNER).unwrap();
        let thin = mos(420, 500);
        for bits in [1, 8] {
            let sc = register_schematic("nvreg", bits, thin, &SenseSizes::default());
            for step in restore_steps(bits) {
                let Step::Gate { unit, input, output, edge, path, .. } = step else { continue };
                assert!(drive(&sc, unit, edge, &input, &output, &path).unwrap() > 0.0, "{}", output);
                assert!(node_load(&sc, &output, edge, &caps, 0.0).unwrap().gate_ff > 0.0, "{}", output);
            }
        }
        // A bus carries the gates of every slice and the replica
        let one = register_schematic("nvreg", 1, thin, &SenseSizes::default());
        let eight = register_schematic("nvreg", 8, thin, &SenseSizes::default());
        let re = |sc: &Subckt| node_load(sc, "RE_L", Edge::Rise, &caps, 0.0).unwrap().gate_ff;
        assert!((re(&eight) / re(&one) - 4.5).abs() < 1e-9);
    }

    fn committed() -> (Facts, Spec, Sizing) {
        let facts = Facts::sky130a().unwrap();
        let spec = Spec::read(&crate::size::spec::limits_path()).unwrap();
        let sizing = size(&facts, &spec, &Request { bits: 8, dvth: 0.1, vdd: 1.8, vcg_read: 1.4 }).unwrap();
        (facts, spec, sizing)
    }

    fn wires_of(bits: usize, ff: f64) -> BTreeMap<String, f64> {
        restore_wiring(bits).into_iter().map(|w| (w.net, ff)).collect()
    }

    #[test]
    fn restore_of_the_register_on_the_committed_table() {
        let (facts, spec, sizing) = committed();
        let sense = crate::size::read::sense_sizes(0.55, 0.5);
        let r = restore(&facts, &spec, &sizing, &sense, 8, &wires_of(8, 5.0), "test").unwrap();
        // Every node after the one that sets it, and the read start the latest enable
        for pair in r.arrivals.windows(2) {
            let from = r.arrivals.iter().find(|a| a.net == pair[1].from).unwrap();
            assert!(pair[1].ns >= from.ns, "{} before {}", pair[1].net, from.net);
        }
        let read = r.at("READ").unwrap();
        assert_eq!(read, ["PRE_B", "SG", "RE_L"].iter().map(|n| r.at(n).unwrap()).fold(0.0, f64::max));
        assert!(r.at("CAP").unwrap() > r.at("SAE").unwrap() && r.delay_ns > r.at("Q7").unwrap());
        assert!(r.replica_fall_ns > 0.0 && r.replica_slope > 0.0);
        // More wiring, later; a missing wire fails
        let heavy = restore(&facts, &spec, &sizing, &sense, 8, &wires_of(8, 10.0), "test").unwrap();
        assert!(heavy.delay_ns > r.delay_ns);
        let mut missing = wires_of(8, 5.0);
        missing.remove("DL3");
        assert!(restore(&facts, &spec, &sizing, &sense, 8, &missing, "test").unwrap_err().contains("DL3"));
        missing.remove("RBLR");
        assert!(restore(&facts, &spec, &sizing, &sense, 8, &missing, "test").unwrap_err().contains("RBLR"));
        // A register of more slices drives more gates on every bus
        let wide = restore(&facts, &spec, &sizing, &sense, 16, &wires_of(16, 5.0), "test").unwrap();
        assert!(wide.at("RE_L").unwrap() > r.at("RE_L").unwrap());
    }

    #[test]
    fn stage_tables_hold_the_fanout_of_two() {
        // The inverter into two of its kind, from a ramp like its own output,
        // within a quarter of the chain's tpd_inv
        let facts = Facts::sky130a().unwrap();
        let table = StageTable::from_facts(&facts, INVERTER, CORNER).unwrap();
        let caps = DeviceCaps::from_facts(&facts, CORNER).unwrap();
        let tpd = facts.get("tpd_inv", "inverter", 0.42, 0.15, CORNER).unwrap();
        let mut mean = 0.0;
        for edge in [Edge::Rise, Edge::Fall] {
            let fanout = 2.0 * (caps.gate_ff("nfet_01v8", 0.42, 0.15, edge).unwrap() + caps.gate_ff("pfet_01v8", 0.42, 0.5, edge).unwrap());
            let (delay, _) = stage_step(&table, edge, fanout, 1.0, 200.0).unwrap();
            mean += delay / 2.0;
        }
        assert!((mean / tpd - 1.0).abs() < 0.25, "{} against {}", mean, tpd);
    }

    #[test]
    fn wiring_of_every_output() {
        let wiring = restore_wiring(8);
        let find = |n: &str| wiring.iter().find(|w| w.net == n).unwrap().clone();
        assert_eq!(find("RE_L").slice, Some(("RE".to_string(), 9)));
        assert_eq!(find("RE_L").control.as_deref(), Some("RE_L"));
        assert_eq!(find("SAE_N"), Wiring { net: "SAE_N".into(), control: Some("SAE_N".into()), slice: None, replica: None });
        assert_eq!(find("R_B7").slice, Some(("R_B".to_string(), 1)));
        assert_eq!(find("Q7").slice, Some(("Q".to_string(), 1)));
        assert_eq!(find("QN7").control, None);
        assert_eq!(find("RBLR").replica.as_deref(), Some("RBL"));
        for step in restore_steps(8) {
            if let Step::Gate { output, .. } = step {
                assert!(wiring.iter().any(|w| w.net == output), "{}", output);
            }
        }
    }
}
