// ------------------------------------------------------------------------------
// cmd/paircheck.rs : alpha, read order and erase of the extracted pair
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::ngspice;
use crate::size::facts::Facts;
use crate::size::spec::{self, Spec};
use crate::size::{FG_DEVICE, VDD_RANGE};

/// Measured alpha may differ from the prediction by this much. A factor of 2
/// in C(FG,CG) moves alpha by about 0.04 at alpha = 0.9.
pub const ALPHA_TOLERANCE: f64 = 0.03;

/// Least read current as a share of the FG device's characterised `ion` at
/// the same corner. The read and source gates in series take part of the
/// 0.3 V bitline level, and at the read bias the FG device is in its linear
/// region, where its current goes about as its own Vds. A cell that keeps at
/// least half the bitline level across its FG device carries at least half of
/// `ion`, and its FG sits above the 1.1 V of `ion` (at least 0.90 x 1.3 V).
pub const READ_FRACTION: f64 = 0.5;

/// The corners of the check, typical and the two extremes, as the
/// specification defines them.
pub const CORNERS: [&str; 3] = ["tt", "ss_cold", "ff_hot"];

const BENCH_FILES: [&str; 4] = ["pair_check.sp", "charge_model.inc", "charge_alpha.ctl", "charge_start.ctl"];

/// One corner's figures. The read currents flow from the bitline into the
/// cell, so a good read is positive.
#[derive(Clone, Debug, PartialEq)]
pub struct PairRun {
    pub alpha_a: f64,
    pub alpha_b: f64,
    pub i_a_1: f64,
    pub i_b_1: f64,
    pub i_a_2: f64,
    pub i_b_2: f64,
    pub erase_a: f64,
    pub erase_b: f64,
    pub vdd: f64,
}

/// ngspice prints the current of each bitline source, which is negative while
/// the cell draws from the bitline; the sign is turned here and kept.
pub fn parse(text: &str) -> Result<PairRun, String> {
    let v = ngspice::values(
        text,
        &["alpha_a", "alpha_b", "i_a_1", "i_b_1", "i_a_2", "i_b_2", "erase_a", "erase_b", "vdd_now"],
    )?;
    Ok(PairRun {
        alpha_a: v[0],
        alpha_b: v[1],
        i_a_1: -v[2],
        i_b_1: -v[3],
        i_a_2: -v[4],
        i_b_2: -v[5],
        erase_a: v[6],
        erase_b: v[7],
        vdd: v[8],
    })
}

/// Least read current at a corner, in A, from the device table.
pub fn read_floor(facts: &Facts, corner: &str, fg_w: f64, fg_l: f64) -> Result<f64, String> {
    let ion = facts.get("ion", FG_DEVICE, fg_w, fg_l, corner)?;
    if !(ion > 0.0) {
        return Err(format!("device table gives ion {} uA at {}", ion, corner));
    }
    Ok(READ_FRACTION * ion * 1e-6)
}

/// Every reason a run fails the check; empty when it passes.
pub fn judge(run: &PairRun, alpha_predicted: f64, floor: f64) -> Vec<String> {
    let mut faults = Vec::new();
    for (name, alpha) in [("A", run.alpha_a), ("B", run.alpha_b)] {
        if !((alpha - alpha_predicted).abs() <= ALPHA_TOLERANCE) {
            faults.push(format!(
                "alpha of cell {} is {:.4}, predicted {:.4}, tolerance {}",
                name, alpha, alpha_predicted, ALPHA_TOLERANCE
            ));
        }
    }

    // Direction and size of every read
    let reads = [
        ("with B at +0.1 V", "A", run.i_a_1),
        ("with B at +0.1 V", "B", run.i_b_1),
        ("with A at +0.1 V", "A", run.i_a_2),
        ("with A at +0.1 V", "B", run.i_b_2),
    ];
    for (order, cell, current) in reads {
        if !(current > 0.0) {
            faults.push(format!(
                "{}, cell {} reads {:.3} uA, not from the bitline into the cell",
                order,
                cell,
                current * 1e6
            ));
        } else if !(current >= floor) {
            faults.push(format!(
                "{}, cell {} reads {:.3} uA, under the least read current {:.3} uA",
                order,
                cell,
                current * 1e6,
                floor * 1e6
            ));
        }
    }

    // Data order
    if !(run.i_b_1 < run.i_a_1) {
        faults.push(format!(
            "with B at +0.1 V, B carries {:.3} uA and A {:.3} uA",
            run.i_b_1 * 1e6,
            run.i_a_1 * 1e6
        ));
    }
    if !(run.i_a_2 < run.i_b_2) {
        faults.push(format!(
            "with A at +0.1 V, A carries {:.3} uA and B {:.3} uA",
            run.i_a_2 * 1e6,
            run.i_b_2 * 1e6
        ));
    }

    for (name, field) in [("A", run.erase_a), ("B", run.erase_b)] {
        if !(field >= 0.9 * run.vdd) {
            faults.push(format!(
                "erase field of cell {} is {:.3} V, under 0.9 x VDD = {:.3} V",
                name,
                field,
                0.9 * run.vdd
            ));
        }
    }
    faults
}

/// What the check takes from design.toml.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub alpha_predicted: f64,
    pub vdd: f64,
    pub fg_w: f64,
    pub fg_l: f64,
}

/// Reads and bounds the design before anything is simulated.
pub fn design(text: &str) -> Result<Design, String> {
    let value: toml::Value = text.parse().map_err(|e| format!("design.toml: {}", e))?;
    let number = |table: &str, key: &str| {
        value
            .get(table)
            .and_then(|t| t.get(key))
            .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
            .ok_or_else(|| format!("design.toml: no {}.{}", table, key))
    };
    let design = Design {
        alpha_predicted: number("coupling", "alpha_predicted")?,
        vdd: number("request", "vdd")?,
        fg_w: number("fg", "w_um")?,
        fg_l: number("fg", "l_um")?,
    };
    if !(design.alpha_predicted > 0.0 && design.alpha_predicted < 1.0) {
        return Err(format!(
            "design.toml: coupling.alpha_predicted {} is not between 0 and 1",
            design.alpha_predicted
        ));
    }
    if !(design.vdd >= VDD_RANGE.0 && design.vdd <= VDD_RANGE.1) {
        return Err(format!(
            "design.toml: request.vdd {} V is outside {} to {} V",
            design.vdd, VDD_RANGE.0, VDD_RANGE.1
        ));
    }
    if !(design.fg_w > 0.0 && design.fg_l > 0.0 && design.fg_w.is_finite() && design.fg_l.is_finite()) {
        return Err(format!("design.toml: FG device W {} um, L {} um", design.fg_w, design.fg_l));
    }
    Ok(design)
}

/// The deck of one corner: its title line, the corner, the netlist, the bench.
fn corner_deck(bench: &str, process: &str, temp: f64, vdd: f64, netlist: &Path) -> Result<String, String> {
    let (title, body) = bench.split_once('\n').ok_or("pair_check.sp has no title line")?;
    Ok(format!(
        "{}\n.lib {} {}\n.temp {}\n.param vdd = {:.4}\n.include {}\n{}",
        title,
        ngspice::models(),
        process,
        temp,
        vdd,
        netlist.display(),
        body
    ))
}

pub fn help() -> String {
    format!(
        "\
Inputs:
  DIR/design.toml             predicted alpha, supply and FG device that libcage size wrote
  EXTRACTED.spice             the extracted nvpair
  benches/pair_check.sp       the bench, with charge_model.inc, charge_alpha.ctl and
                              charge_start.ctl
  signoff/nvreg8.limits.toml  the corners {corners}
  $PDK_ROOT                   the kit's combined models (/opt/pdk when not set)

Outputs:
  DIR/pair/CORNER/  the deck run.sp, its log run.sp.log and the bench files, per corner
  standard output   alpha, the read currents in both data orders, the least read current
                    and the erase field at each corner

Exit codes:
  0  at every corner: alpha within {alpha} of the prediction, every read from the bitline
     into the cell and at least {fraction} x the FG device's read current, the +0.1 V cell
     the weaker in both orders, and an erase field of at least 0.9 x VDD
  1  any of these fails, an input is missing or garbled (nothing written), or ngspice
     failed, timed out or printed no value
  2  usage error",
        corners = CORNERS.join(", "),
        alpha = ALPHA_TOLERANCE,
        fraction = READ_FRACTION
    )
}

#[derive(Debug, clap::Args)]
pub struct Args {
    /// Folder that libcage size wrote
    #[arg(value_name = "DIR")]
    pub dir: PathBuf,

    /// Extracted nvpair netlist
    #[arg(value_name = "EXTRACTED.spice")]
    pub extracted: PathBuf,
}

pub fn run(args: &Args) -> Result<String, String> {
    let dir = &args.dir;
    let extracted = &args.extracted;

    // Inputs, all read and bounded before the first run
    let netlist = std::fs::canonicalize(extracted).map_err(|e| format!("{}: {}", extracted.display(), e))?;
    let design_path = dir.join("design.toml");
    let text = std::fs::read_to_string(&design_path).map_err(|e| format!("{}: {}", design_path.display(), e))?;
    let design = design(&text)?;
    let bench_dir = ngspice::benches();
    let mut benches = Vec::new();
    for f in BENCH_FILES {
        let path = bench_dir.join(f);
        benches.push(std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path.display(), e))?);
    }
    let facts = Facts::sky130a()?;
    let spec = Spec::read(&spec::limits_path())?;
    let mut corners = Vec::new();
    for name in CORNERS {
        let corner = spec.corner(name)?.clone();
        let floor = read_floor(&facts, name, design.fg_w, design.fg_l)?;
        corners.push((corner, floor));
    }

    let mut out = String::new();
    let mut faults = Vec::new();
    writeln!(
        out,
        "{:<8} {:>8} {:>8} {:>9} {:>9} {:>9} {:>9} {:>9} {:>8} {:>8}",
        "corner", "alpha A", "alpha B", "iA 1 uA", "iB 1 uA", "iA 2 uA", "iB 2 uA", "least uA", "erase A", "erase B"
    )
    .unwrap();
    for (corner, floor) in corners {
        let name = corner.name.as_str();
        let run_dir = dir.join("pair").join(name);
        std::fs::create_dir_all(&run_dir).map_err(|e| format!("cannot create {}: {}", run_dir.display(), e))?;
        for (f, text) in BENCH_FILES.iter().zip(&benches).skip(1) {
            std::fs::write(run_dir.join(f), text).map_err(|e| format!("cannot write {}: {}", run_dir.join(f).display(), e))?;
        }
        let deck = corner_deck(&benches[0], &corner.process, corner.temp, corner.vdd, &netlist)?;
        std::fs::write(run_dir.join("run.sp"), deck).map_err(|e| format!("cannot write the deck: {}", e))?;
        let text = ngspice::run(&run_dir, "run.sp")?;
        let r = parse(&text).map_err(|e| format!("{}: {}", name, e))?;
        writeln!(
            out,
            "{:<8} {:>8.4} {:>8.4} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>8.3} {:>8.3}",
            name,
            r.alpha_a,
            r.alpha_b,
            r.i_a_1 * 1e6,
            r.i_b_1 * 1e6,
            r.i_a_2 * 1e6,
            r.i_b_2 * 1e6,
            floor * 1e6,
            r.erase_a,
            r.erase_b
        )
        .unwrap();
        faults.extend(judge(&r, design.alpha_predicted, floor).into_iter().map(|f| format!("{}: {}", name, f)));
    }
    if !faults.is_empty() {
        return Err(faults.join("; "));
    }
    writeln!(
        out,
        "alpha within {} of the predicted {:.4}; every read flows into the cell and reaches {} x ion of the FG device; \
the +0.1 V cell carries less in both orders; erase field over 0.9 x VDD",
        ALPHA_TOLERANCE, design.alpha_predicted, READ_FRACTION
    )
    .unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLOOR: f64 = 2.0e-6;

    fn good() -> PairRun {
        PairRun {
            alpha_a: 0.92,
            alpha_b: 0.92,
            i_a_1: 13e-6,
            i_b_1: 9e-6,
            i_a_2: 9e-6,
            i_b_2: 13e-6,
            erase_a: 1.89,
            erase_b: 1.89,
            vdd: 1.8,
        }
    }

    #[test]
    fn passes_a_good_run() {
        assert!(judge(&good(), 0.92, FLOOR).is_empty());
    }

    #[test]
    fn alpha_just_past_the_tolerance() {
        let mut r = good();
        r.alpha_a = 0.92 + 0.0301;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
        r.alpha_a = 0.92 + 0.0299;
        assert!(judge(&r, 0.92, FLOOR).is_empty());
        r.alpha_b = 0.92 - 0.0301;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
    }

    #[test]
    fn order_swapped_in_either_run() {
        let mut r = good();
        r.i_b_1 = r.i_a_1 * 1.001;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
        let mut r = good();
        r.i_a_2 = r.i_b_2;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
    }

    #[test]
    fn reversed_read_in_either_order() {
        // SL held at VDD during the read: the cells drive the bitlines
        let mut r = good();
        r.i_a_1 = -1.28e-6;
        r.i_b_1 = -0.9e-6;
        let faults = judge(&r, 0.92, FLOOR);
        assert_eq!(faults.iter().filter(|f| f.contains("not from the bitline")).count(), 2, "{:?}", faults);
        let mut r = good();
        r.i_a_2 = -0.9e-6;
        r.i_b_2 = -1.28e-6;
        let faults = judge(&r, 0.92, FLOOR);
        assert_eq!(faults.iter().filter(|f| f.contains("not from the bitline")).count(), 2, "{:?}", faults);
        let mut r = good();
        r.i_b_2 = 0.0;
        assert!(judge(&r, 0.92, FLOOR).iter().any(|f| f.contains("not from the bitline")));
    }

    #[test]
    fn reversed_read_of_the_issue_is_refused() {
        // ss_cold with SL at VDD: 0.159 and 0.020 uA out of the cells
        let text = "alpha_a = 0.9231\nalpha_b = 0.9231\ni_a_1 = 1.59e-07\ni_b_1 = 2.0e-08\n\
i_a_2 = 2.0e-08\ni_b_2 = 1.59e-07\nerase_a = 1.776\nerase_b = 1.776\nvdd_now = 1.71\n";
        let r = parse(text).unwrap();
        assert_eq!(judge(&r, 0.9106, FLOOR).iter().filter(|f| f.contains("not from the bitline")).count(), 4);
    }

    #[test]
    fn read_under_the_floor_in_either_order() {
        let mut r = good();
        r.i_b_1 = FLOOR * (1.0 - 1e-3);
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
        r.i_b_1 = FLOOR * (1.0 + 1e-3);
        assert!(judge(&r, 0.92, FLOOR).is_empty());
        let mut r = good();
        r.i_a_2 = FLOOR * (1.0 - 1e-3);
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
        r.i_a_2 = FLOOR * (1.0 + 1e-3);
        assert!(judge(&r, 0.92, FLOOR).is_empty());
        // The erased cell under the floor as well, in order 1 then order 2
        let mut r = good();
        r.i_a_1 = FLOOR * 0.9;
        r.i_b_1 = FLOOR * 0.5;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 2);
        let mut r = good();
        r.i_b_2 = FLOOR * 0.9;
        r.i_a_2 = FLOOR * 0.5;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 2);
    }

    #[test]
    fn parse_turns_the_printed_sign() {
        let text = "alpha_a = 0.92\nalpha_b = 0.92\ni_a_1 = -8.245e-06\ni_b_1 = -6.502e-06\n\
i_a_2 = -6.502e-06\ni_b_2 = -8.245e-06\nerase_a = 1.863\nerase_b = 1.863\nvdd_now = 1.8\n";
        let r = parse(text).unwrap();
        assert_eq!((r.i_a_1, r.i_b_1), (8.245e-6, 6.502e-6));
        assert!(judge(&r, 0.92, FLOOR).is_empty());
    }

    #[test]
    fn floor_at_each_corner_from_the_table() {
        let table = "ion\tnfet_g5v0d10v5\t1.00\t0.80\ttt\t5.4\tuA\n\
ion\tnfet_g5v0d10v5\t1.00\t0.80\tss_cold\t2.5\tuA\n";
        let facts = Facts::parse(table).unwrap();
        assert!((read_floor(&facts, "ss_cold", 1.0, 0.8).unwrap() - READ_FRACTION * 2.5e-6).abs() < 1e-15);
        assert!((read_floor(&facts, "tt", 1.0, 0.8).unwrap() - READ_FRACTION * 5.4e-6).abs() < 1e-15);
        assert!(read_floor(&facts, "ff_hot", 1.0, 0.8).is_err());
        assert!(read_floor(&facts, "tt", 2.0, 0.8).is_err());
        let committed = Facts::sky130a().unwrap();
        for name in CORNERS {
            assert!(read_floor(&committed, name, 1.0, 0.8).unwrap() > 0.0, "{}", name);
        }
    }

    #[test]
    fn erase_just_under() {
        let mut r = good();
        r.erase_b = 0.9 * 1.8 - 1e-4;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 1);
        r.erase_b = 0.9 * 1.8;
        assert!(judge(&r, 0.92, FLOOR).is_empty());
    }

    #[test]
    fn nan_never_passes() {
        let mut r = good();
        r.alpha_a = f64::NAN;
        r.erase_a = f64::NAN;
        r.i_b_1 = f64::NAN;
        assert_eq!(judge(&r, 0.92, FLOOR).len(), 4);
        assert!(!judge(&good(), 0.92, f64::NAN).is_empty());
    }

    #[test]
    fn missing_value_is_refused() {
        assert!(parse("alpha_a = 0.9\n").is_err());
    }

    #[test]
    fn design_bounds() {
        let good = "[request]\nvdd = 1.8\n[coupling]\nalpha_predicted = 0.9106\n[fg]\nw_um = 1\nl_um = 0.8\n";
        assert_eq!(
            design(good).unwrap(),
            Design { alpha_predicted: 0.9106, vdd: 1.8, fg_w: 1.0, fg_l: 0.8 }
        );
        for bad in [
            good.replace("0.9106", "nan"),
            good.replace("0.9106", "1.0"),
            good.replace("0.9106", "0.0"),
            good.replace("vdd = 1.8", "vdd = 1.61"),
            good.replace("vdd = 1.8", "vdd = 1.99"),
            good.replace("vdd = 1.8", "vdd = inf"),
            good.replace("w_um = 1", "w_um = -1"),
            good.replace("l_um = 0.8\n", ""),
            good.replace("0.9106", "\"0.9\""),
        ] {
            assert!(design(&bad).is_err(), "{}", bad);
        }
    }
}
