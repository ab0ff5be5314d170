// ------------------------------------------------------------------------------
// cmd/paircheck.rs : alpha, read order and erase of the extracted pair
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::ngspice;

/// Measured alpha may differ from the prediction by this much. A factor of 2
/// in C(FG,CG) moves alpha by about 0.04 at alpha = 0.9.
pub const ALPHA_TOLERANCE: f64 = 0.03;

/// The corners of the check: typical and the two extremes.
pub const CORNERS: [(&str, &str, i32, f64); 3] = [
    ("tt", "tt", 27, 1.00),
    ("ss_cold", "ss", -40, 0.95),
    ("ff_hot", "ff", 85, 1.05),
];

const BENCH_FILES: [&str; 4] = ["pair_check.sp", "charge_model.inc", "charge_alpha.ctl", "charge_start.ctl"];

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

pub fn parse(text: &str) -> Result<PairRun, String> {
    let v = ngspice::values(
        text,
        &["alpha_a", "alpha_b", "i_a_1", "i_b_1", "i_a_2", "i_b_2", "erase_a", "erase_b", "vdd_now"],
    )?;
    Ok(PairRun {
        alpha_a: v[0],
        alpha_b: v[1],
        i_a_1: v[2].abs(),
        i_b_1: v[3].abs(),
        i_a_2: v[4].abs(),
        i_b_2: v[5].abs(),
        erase_a: v[6],
        erase_b: v[7],
        vdd: v[8],
    })
}

/// Every reason a run fails the check; empty when it passes.
pub fn judge(run: &PairRun, alpha_predicted: f64) -> Vec<String> {
    let mut faults = Vec::new();
    for (name, alpha) in [("A", run.alpha_a), ("B", run.alpha_b)] {
        if !((alpha - alpha_predicted).abs() <= ALPHA_TOLERANCE) {
            faults.push(format!(
                "alpha of cell {} is {:.4}, predicted {:.4}, tolerance {}",
                name, alpha, alpha_predicted, ALPHA_TOLERANCE
            ));
        }
    }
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

fn alpha_predicted(design: &Path) -> Result<(f64, f64), String> {
    let text = std::fs::read_to_string(design).map_err(|e| format!("{}: {}", design.display(), e))?;
    let value: toml::Value = text.parse().map_err(|e| format!("{}: {}", design.display(), e))?;
    let alpha = value
        .get("coupling")
        .and_then(|c| c.get("alpha_predicted"))
        .and_then(|v| v.as_float())
        .ok_or_else(|| format!("{}: no coupling.alpha_predicted", design.display()))?;
    let vdd = value
        .get("request")
        .and_then(|c| c.get("vdd"))
        .and_then(|v| v.as_float())
        .ok_or_else(|| format!("{}: no request.vdd", design.display()))?;
    Ok((alpha, vdd))
}

/// The deck of one corner: its title line, the corner, the netlist, the bench.
fn corner_deck(bench: &str, process: &str, temp: i32, vdd: f64, netlist: &Path) -> Result<String, String> {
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

pub fn run(args: &[String]) -> Result<String, String> {
    let [dir, extracted] = args else {
        return Err("usage: libcage pair-check DIR EXTRACTED.spice".into());
    };
    let dir = PathBuf::from(dir);
    let netlist = std::fs::canonicalize(extracted).map_err(|e| format!("{}: {}", extracted, e))?;
    let (alpha, vdd_nominal) = alpha_predicted(&dir.join("design.toml"))?;
    let bench_dir = Path::new("benches");
    let bench = std::fs::read_to_string(bench_dir.join(BENCH_FILES[0]))
        .map_err(|e| format!("benches/{}: {}", BENCH_FILES[0], e))?;
    let mut out = String::new();
    let mut faults = Vec::new();
    writeln!(
        out,
        "{:<8} {:>8} {:>8} {:>9} {:>9} {:>9} {:>9} {:>8} {:>8}",
        "corner", "alpha A", "alpha B", "iA 1 uA", "iB 1 uA", "iA 2 uA", "iB 2 uA", "erase A", "erase B"
    )
    .unwrap();
    for (name, process, temp, scale) in CORNERS {
        let run_dir = dir.join("pair").join(name);
        std::fs::create_dir_all(&run_dir).map_err(|e| format!("cannot create {}: {}", run_dir.display(), e))?;
        for f in &BENCH_FILES[1..] {
            std::fs::copy(bench_dir.join(f), run_dir.join(f)).map_err(|e| format!("benches/{}: {}", f, e))?;
        }
        let deck = corner_deck(&bench, process, temp, vdd_nominal * scale, &netlist)?;
        std::fs::write(run_dir.join("run.sp"), deck).map_err(|e| format!("cannot write the deck: {}", e))?;
        let text = ngspice::run(&run_dir, "run.sp")?;
        let r = parse(&text).map_err(|e| format!("{}: {}", name, e))?;
        writeln!(
            out,
            "{:<8} {:>8.4} {:>8.4} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>8.3} {:>8.3}",
            name,
            r.alpha_a,
            r.alpha_b,
            r.i_a_1 * 1e6,
            r.i_b_1 * 1e6,
            r.i_a_2 * 1e6,
            r.i_b_2 * 1e6,
            r.erase_a,
            r.erase_b
        )
        .unwrap();
        faults.extend(judge(&r, alpha).into_iter().map(|f| format!("{}: {}", name, f)));
    }
    if !faults.is_empty() {
        return Err(faults.join("; "));
    }
    writeln!(
        out,
        "alpha within {} of the predicted {:.4}, the +0.1 V cell carries less in both orders, erase field over 0.9 x VDD",
        ALPHA_TOLERANCE, alpha
    )
    .unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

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
        assert!(judge(&good(), 0.92).is_empty());
    }

    #[test]
    fn alpha_just_past_the_tolerance() {
        let mut r = good();
        r.alpha_a = 0.92 + 0.0301;
        assert_eq!(judge(&r, 0.92).len(), 1);
        r.alpha_a = 0.92 + 0.0299;
        assert!(judge(&r, 0.92).is_empty());
        r.alpha_b = 0.92 - 0.0301;
        assert_eq!(judge(&r, 0.92).len(), 1);
    }

    #[test]
    fn order_swapped_in_either_run() {
        let mut r = good();
        r.i_b_1 = r.i_a_1 * 1.001;
        assert_eq!(judge(&r, 0.92).len(), 1);
        let mut r = good();
        r.i_a_2 = r.i_b_2;
        assert_eq!(judge(&r, 0.92).len(), 1);
    }

    #[test]
    fn erase_just_under() {
        let mut r = good();
        r.erase_b = 0.9 * 1.8 - 1e-4;
        assert_eq!(judge(&r, 0.92).len(), 1);
        r.erase_b = 0.9 * 1.8;
        assert!(judge(&r, 0.92).is_empty());
    }

    #[test]
    fn nan_never_passes() {
        let mut r = good();
        r.alpha_a = f64::NAN;
        r.erase_a = f64::NAN;
        assert_eq!(judge(&r, 0.92).len(), 2);
    }

    #[test]
    fn missing_value_is_refused() {
        assert!(parse("alpha_a = 0.9\n").is_err());
    }
}
