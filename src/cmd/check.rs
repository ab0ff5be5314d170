// ------------------------------------------------------------------------------
// cmd/check.rs : libcage check, sign-off and the predictions against it
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The sign-off configuration and its report, from the project's root.
pub const CONFIG: &str = "signoff/nvreg8.toml";
pub const REPORT: &str = "build/signoff/nvreg8/report.json";

/// Each prediction: its name, the design.toml key of the predicted value, its
/// unit, and the specification row whose figure is simulated over predicted.
pub const PREDICTIONS: [(&str, &str, &str, &str, &str); 3] = [
    ("C(FG,CG) of ficc", "ficc", "c_predicted_ff", "fF", "pred_c"),
    ("CG-referred offset sigma", "offset", "sigma_mv", "mV", "pred_offset"),
    ("Restore delay at tt", "delay", "t_restore_ns", "ns", "pred_delay"),
];

/// One line of the table: the predicted value, and the ratio that signoff
/// measured where it did.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: &'static str,
    pub unit: &'static str,
    pub predicted: f64,
    pub ratio: Option<f64>,
    pub row: &'static str,
}

fn predicted(design: &toml::Value, table: &str, key: &str) -> Result<f64, String> {
    design
        .get(table)
        .and_then(|t| t.get(key))
        .and_then(|v| v.as_float())
        .filter(|v| v.is_finite() && *v > 0.0)
        .ok_or_else(|| format!("design.toml: no positive {}.{}", table, key))
}

/// The figure of row `row` in report.json, or None where signoff did not
/// measure it. A report without a spec section, or a figure that is no number,
/// is refused.
pub fn figure(report: &serde_json::Value, row: &str) -> Result<Option<f64>, String> {
    let figures = report
        .get("checks")
        .and_then(|c| c.get("spec"))
        .and_then(|s| s.get("figures"))
        .and_then(|f| f.as_object())
        .ok_or("report.json: no checks.spec.figures")?;
    match figures.get(&format!("spec.{}", row)) {
        None => Ok(None),
        Some(f) => match f.get("value") {
            Some(serde_json::Value::Null) => Ok(None),
            Some(v) => v
                .as_f64()
                .filter(|x| x.is_finite())
                .map(Some)
                .ok_or_else(|| format!("report.json: spec.{} value is no number", row)),
            None => Err(format!("report.json: spec.{} has no value", row)),
        },
    }
}

pub fn rows(design_text: &str, report_text: &str) -> Result<Vec<Row>, String> {
    let design: toml::Value = design_text.parse().map_err(|e| format!("design.toml: {}", e))?;
    let report: serde_json::Value = serde_json::from_str(report_text).map_err(|e| format!("report.json: {}", e))?;
    PREDICTIONS
        .iter()
        .map(|&(name, table, key, unit, row)| {
            Ok(Row { name, unit, predicted: predicted(&design, table, key)?, ratio: figure(&report, row)?, row })
        })
        .collect()
}

pub fn table(rows: &[Row]) -> String {
    let mut out = String::new();
    writeln!(out, "{:<26} {:>12} {:>12} {:>8}  row", "prediction", "predicted", "simulated", "ratio").unwrap();
    for r in rows {
        let (simulated, ratio) = match r.ratio {
            Some(k) => (format!("{:.3} {}", r.predicted * k, r.unit), format!("{:.3}", k)),
            None => ("not measured".to_string(), "-".to_string()),
        };
        writeln!(
            out,
            "{:<26} {:>12} {:>12} {:>8}  {}",
            r.name,
            format!("{:.3} {}", r.predicted, r.unit),
            simulated,
            ratio,
            r.row
        )
        .unwrap();
    }
    out
}

/// Runs signoff whole from `root`, prints what it printed, then the table.
/// Returns the text and signoff's exit code.
pub fn run_in(root: &Path, design_dir: &Path) -> Result<(String, i32), String> {
    let design_path = design_dir.join("design.toml");
    let design_text = std::fs::read_to_string(&design_path).map_err(|e| format!("{}: {}", design_path.display(), e))?;
    let out = Command::new("signoff")
        .args(["run", CONFIG])
        .current_dir(root)
        .output()
        .map_err(|e| format!("cannot run signoff: {}", e))?;
    let code = out.status.code().ok_or("signoff was stopped by a signal")?;
    let mut text = String::from_utf8_lossy(&out.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&out.stderr));
    let verdict = text
        .lines()
        .rev()
        .find(|l| l.starts_with("SIGNOFF "))
        .ok_or("signoff printed no verdict")?
        .to_string();
    let report_path = root.join(REPORT);
    let report = std::fs::read_to_string(&report_path).map_err(|e| format!("{}: {}", report_path.display(), e))?;
    let rows = rows(&design_text, &report)?;
    writeln!(text).unwrap();
    text.push_str(&table(&rows));
    writeln!(text, "{}", verdict).unwrap();
    Ok((text, code))
}

pub const HELP: &str = "\
Inputs:
  DIR/design.toml                   predicted C(FG,CG), offset sigma and restore delay
  signoff/nvreg8.toml               run whole and unchanged by signoff run, from the
                                    project's root ($LIBCAGE_ROOT, else the folder
                                    that the tool was built in)
  build/signoff/nvreg8/report.json  the figures of that run

Outputs:
  build/signoff/nvreg8/  what signoff writes
  standard output        signoff's own output, the predictions against the simulated
                         figures, and signoff's verdict as the last line

Exit codes, signoff's own:
  0  SIGNOFF PASS, OPEN or PARTIAL
  1  SIGNOFF FAIL, or design.toml can't be read (signoff is not started), signoff
     can't be started, or it printed no verdict or left no readable report
  2  SIGNOFF ERROR, or a usage error";

#[derive(Debug, clap::Args)]
pub struct Args {
    /// Folder that libcage size wrote
    #[arg(value_name = "DIR")]
    pub dir: PathBuf,
}

pub fn run(args: &Args) -> Result<(String, i32), String> {
    // The project's root, where signoff must run; tests set LIBCAGE_ROOT.
    let root = std::env::var_os("LIBCAGE_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from(env!("CARGO_MANIFEST_DIR")));
    let dir = std::fs::canonicalize(&args.dir).map_err(|e| format!("{}: {}", args.dir.display(), e))?;
    run_in(&root, &dir)
}

#[cfg(test)]
mod tests {
    use super::*;

    const DESIGN: &str = "[ficc]\nc_predicted_ff = 26.74\n[offset]\nsigma_mv = 17.06\n[delay]\nt_restore_ns = 5.6\n";

    fn report(c: &str, offset: &str) -> String {
        format!(
            r#"{{"verdict": "OPEN", "checks": {{"spec": {{"figures": {{"spec.pred_c": {{"value": {}}}, "spec.pred_offset": {{"value": {}}}}}}}}}}}"#,
            c, offset
        )
    }

    #[test]
    fn simulated_from_the_ratio() {
        let rows = rows(DESIGN, &report("0.965", "1.074")).unwrap();
        assert_eq!(rows.len(), 3);
        assert!((rows[0].predicted - 26.74).abs() < 1e-12);
        assert_eq!(rows[0].ratio, Some(0.965));
        assert_eq!(rows[1].ratio, Some(1.074));
        assert_eq!(rows[2].ratio, None);
        let t = table(&rows);
        assert!(t.contains("25.804 fF"), "{}", t);
        assert!(t.contains("18.322 mV"), "{}", t);
        assert!(t.contains("not measured"));
    }

    #[test]
    fn garbled_and_missing_inputs_fail() {
        assert!(rows(DESIGN, "{ not json").is_err());
        assert!(rows(DESIGN, r#"{"checks": {}}"#).is_err());
        assert!(rows(DESIGN, &report("\"high\"", "1.0")).is_err());
        assert!(rows(&DESIGN.replace("sigma_mv = 17.06", "sigma_mv = -1"), &report("1", "1")).is_err());
        assert!(rows("[ficc]\n", &report("1", "1")).is_err());
        assert!(rows("[ficc", &report("1", "1")).is_err());
    }

    #[test]
    fn null_is_not_measured() {
        let rows = rows(DESIGN, &report("null", "1.0")).unwrap();
        assert_eq!(rows[0].ratio, None);
    }
}
