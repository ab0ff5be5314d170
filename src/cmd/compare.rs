// ------------------------------------------------------------------------------
// cmd/compare.rs : predicted against extracted capacitance
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};


/// Extracted over predicted must lie in this band, which a factor of 2 leaves.
pub const BAND: (f64, f64) = (0.7, 1.4);

/// One comparison: cell, the two nets, the name of the predicted value.
const ROWS: [(&str, &str, &str, &str); 3] = [
    ("ficc", "FG", "CG", "c_pred_ficc"),
    ("comb_probe", "FG", "CG", "c_pred_comb"),
    ("comb_probe", "FG", "AGG", "c_pred_agg_comb"),
];

/// Nets of the pair that must carry equal capacitance, side A first.
pub const PAIRS: [(&str, &str); 3] = [("RBL", "RBL_B"), ("DA", "DB"), ("SA", "SB")];

/// Largest difference of the two nets of a pair, over the smaller of them.
pub const PAIR_TOLERANCE: f64 = 0.02;

/// Bitlines of the slice and the names of their predicted wiring capacitance.
pub const BITLINE_KEYS: [(&str, &str); 2] = [("RBL", "c_pred_rbl"), ("RBL_B", "c_pred_rbl_b")];

pub fn help() -> String {
    format!(
        "\
Forms:
  --pred FILE --extracted DIR             the FiCC cells against the predictions of cap
  --pairs EXTRACTED.spice                 the two sides of nvpair or nvslice
  --bitlines EXTRACTED.spice --pred FILE  RBL and RBL_B of nvslice against emit's prediction

Inputs:
  --pred FILE          .param lines: c_pred_ficc, c_pred_comb and c_pred_agg_comb
                       (ficc.pred.spice), or with --bitlines c_pred_rbl and
                       c_pred_rbl_b (nvslice.pred.spice)
  --extracted DIR      ficc.spice and comb_probe.spice, extracted by signoff extract
  --pairs, --bitlines  an extracted netlist with its capacitors

Outputs:
  standard output  each value predicted and extracted with their ratio, or both sides
                   of each pair with their difference
  files            none

Exit codes:
  0  every extracted value within {low} to {high} of its prediction, or every pair within {pair} %
  1  a value outside its band, a missing or garbled input, or options of two forms
  2  usage error",
        low = BAND.0,
        high = BAND.1,
        pair = PAIR_TOLERANCE * 100.0
    )
}

#[derive(Debug, clap::Args)]
pub struct Args {
    /// Prediction file
    #[arg(long, value_name = "FILE")]
    pub pred: Option<PathBuf>,

    /// Folder of the extracted FiCC cells
    #[arg(long, value_name = "DIR")]
    pub extracted: Option<PathBuf>,

    /// Extracted nvpair or nvslice whose sides must match
    #[arg(long, value_name = "EXTRACTED.spice")]
    pub pairs: Option<PathBuf>,

    /// Extracted nvslice whose bitlines are compared with --pred
    #[arg(long, value_name = "EXTRACTED.spice")]
    pub bitlines: Option<PathBuf>,
}

pub fn run(args: &Args) -> Result<String, String> {
    let given = [&args.pred, &args.extracted, &args.pairs, &args.bitlines].iter().filter(|a| a.is_some()).count();
    if let Some(netlist) = &args.bitlines {
        let pred = args.pred.as_ref().ok_or("--bitlines needs --pred FILE")?;
        if given > 2 {
            return Err("--bitlines takes no other option than --pred".into());
        }
        return bitlines(netlist, pred);
    }
    if let Some(netlist) = &args.pairs {
        if given > 1 {
            return Err("--pairs takes no other option".into());
        }
        return pairs(netlist);
    }
    let pred = args.pred.as_ref().ok_or("--pred FILE is required")?;
    let extracted = args.extracted.as_ref().ok_or("--extracted DIR is required")?;
    let params = read_params(pred)?;
    let mut out = String::new();
    let mut failed = Vec::new();
    writeln!(out, "{:<12} {:<8} {:>12} {:>12} {:>8}", "cell", "nets", "predicted", "extracted", "ratio").unwrap();
    for (cell, a, b, key) in ROWS {
        let predicted = *params
            .get(key)
            .ok_or_else(|| format!("{}: no parameter {}", pred.display(), key))?;
        let netlist = extracted.join(format!("{}.spice", cell));
        let caps = read_caps(&netlist)?;
        let c = between(&caps, a, b);
        let ratio = judge(c, predicted).map_err(|e| format!("{} {}-{}: {}", cell, a, b, e));
        let shown = ratio.clone().map(|r| format!("{:.3}", r)).unwrap_or_else(|_| "-".into());
        writeln!(
            out,
            "{:<12} {:<8} {:>9.3} fF {:>9.3} fF {:>8}",
            cell,
            format!("{}-{}", a, b),
            predicted * 1e15,
            c * 1e15,
            shown
        )
        .unwrap();
        if let Err(e) = ratio {
            failed.push(e);
        }
    }
    if !failed.is_empty() {
        return Err(failed.join("; "));
    }
    writeln!(out, "every extracted value lies within {} to {} of its prediction", BAND.0, BAND.1).unwrap();
    Ok(out)
}

/// The ratio, or why it is out of the band or can not be judged. Values are
/// in any one unit, named by `unit`.
pub fn judge_in(measured: f64, predicted: f64, unit: &str) -> Result<f64, String> {
    if !(predicted > 0.0) || !predicted.is_finite() {
        return Err(format!("predicted value {:.4} {} can not be compared", predicted, unit));
    }
    let ratio = measured / predicted;
    // Values that reached the band's edge through unit scaling still count as on it.
    let slack = 1e-9;
    if !ratio.is_finite() || ratio < BAND.0 * (1.0 - slack) || ratio > BAND.1 * (1.0 + slack) {
        return Err(format!(
            "measured {:.3} {} over predicted {:.3} {} is {:.3}, outside {} to {}",
            measured, unit, predicted, unit, ratio, BAND.0, BAND.1
        ));
    }
    Ok(ratio)
}

/// The same for capacitances in farads.
pub fn judge(extracted: f64, predicted: f64) -> Result<f64, String> {
    judge_in(extracted * 1e15, predicted * 1e15, "fF")
}

/// `.param NAME = VALUE` lines of the prediction file.
pub fn read_params(path: &Path) -> Result<BTreeMap<String, f64>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    let mut out = BTreeMap::new();
    for (n, line) in text.lines().enumerate() {
        let t = line.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        let rest = t
            .strip_prefix(".param")
            .ok_or_else(|| format!("{}:{}: not a .param line: {}", path.display(), n + 1, t))?;
        let (name, value) = rest
            .split_once('=')
            .ok_or_else(|| format!("{}:{}: no '=' in {}", path.display(), n + 1, t))?;
        let v: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("{}:{}: '{}' is not a number", path.display(), n + 1, value.trim()))?;
        out.insert(name.trim().to_string(), v);
    }
    if out.is_empty() {
        return Err(format!("{}: no parameters", path.display()));
    }
    Ok(out)
}

/// Capacitors of a flat extracted netlist as (net, net, farads).
pub fn read_caps(path: &Path) -> Result<Vec<(String, String, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    if !text.lines().any(|l| l.trim_start().to_lowercase().starts_with(".subckt")) {
        return Err(format!("{}: no .subckt line, not an extracted netlist", path.display()));
    }
    let mut out = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let t = line.trim();
        if !t.starts_with(['C', 'c']) {
            continue;
        }
        let parts: Vec<&str> = t.split_whitespace().collect();
        if parts.len() < 4 {
            return Err(format!("{}:{}: capacitor line with {} fields", path.display(), n + 1, parts.len()));
        }
        let value = parse_spice_number(parts[3])
            .ok_or_else(|| format!("{}:{}: '{}' is not a value", path.display(), n + 1, parts[3]))?;
        out.push((parts[1].to_string(), parts[2].to_string(), value));
    }
    Ok(out)
}

/// Whether two SPICE node names are one, which SPICE reads without case.
fn same(x: &str, y: &str) -> bool {
    x.eq_ignore_ascii_case(y)
}

pub fn between(caps: &[(String, String, f64)], a: &str, b: &str) -> f64 {
    caps.iter()
        .filter(|(x, y, _)| (same(x, a) && same(y, b)) || (same(x, b) && same(y, a)))
        .map(|(_, _, v)| v)
        .sum()
}

/// Total capacitance of a net: every capacitor that names it, to any net.
/// None where no capacitor names it.
pub fn total(caps: &[(String, String, f64)], net: &str) -> Option<f64> {
    let on: Vec<f64> = caps.iter().filter(|(a, b, _)| same(a, net) || same(b, net)).map(|(_, _, v)| *v).collect();
    if on.is_empty() {
        None
    } else {
        Some(on.iter().sum())
    }
}

/// How much two capacitances differ, over the smaller of them, or why the
/// pair fails.
pub fn judge_pair(a: f64, b: f64) -> Result<f64, String> {
    if !(a > 0.0 && b > 0.0 && a.is_finite() && b.is_finite()) {
        return Err(format!("{:.4} fF and {:.4} fF can not be compared", a * 1e15, b * 1e15));
    }
    let difference = (a - b).abs() / a.min(b);
    // A difference that reached the limit through unit scaling still counts as on it.
    if difference > PAIR_TOLERANCE * (1.0 + 1e-9) {
        return Err(format!("differ by {:.2} %, more than {} %", difference * 100.0, PAIR_TOLERANCE * 100.0));
    }
    Ok(difference)
}

/// Checks that each pair of nets of an extracted nvpair carries the same
/// capacitance within the tolerance, and prints both.
pub fn pairs(path: &Path) -> Result<String, String> {
    let caps = read_caps(path)?;
    let mut out = String::new();
    let mut failed = Vec::new();
    writeln!(out, "{:<10} {:>12} {:>12} {:>9}", "nets", "side A", "side B", "differ").unwrap();
    for (a, b) in PAIRS {
        let missing = |net: &str| format!("{}: no capacitance on {}", path.display(), net);
        let ca = total(&caps, a).ok_or_else(|| missing(a))?;
        let cb = total(&caps, b).ok_or_else(|| missing(b))?;
        let judged = judge_pair(ca, cb);
        let shown = match &judged {
            Ok(d) => format!("{:.2} %", d * 100.0),
            Err(_) => "-".to_string(),
        };
        writeln!(out, "{:<10} {:>9.3} fF {:>9.3} fF {:>9}", format!("{}/{}", a, b), ca * 1e15, cb * 1e15, shown).unwrap();
        if let Err(e) = judged {
            failed.push(format!("{} {:.3} fF and {} {:.3} fF {}", a, ca * 1e15, b, cb * 1e15, e));
        }
    }
    if !failed.is_empty() {
        return Err(failed.join("; "));
    }
    writeln!(out, "each pair lies within {} % of its smaller net", PAIR_TOLERANCE * 100.0).unwrap();
    Ok(out)
}

/// Compares the total extracted capacitance of each bitline, the sum of every
/// capacitor that names it, with its predicted wiring capacitance.
pub fn bitlines(netlist: &Path, pred: &Path) -> Result<String, String> {
    let params = read_params(pred)?;
    let caps = read_caps(netlist)?;
    let mut out = String::new();
    let mut failed = Vec::new();
    writeln!(out, "{:<8} {:>12} {:>12} {:>8}", "net", "predicted", "extracted", "ratio").unwrap();
    for (net, key) in BITLINE_KEYS {
        let predicted = *params.get(key).ok_or_else(|| format!("{}: no parameter {}", pred.display(), key))?;
        let extracted = total(&caps, net).ok_or_else(|| format!("{}: no capacitance on {}", netlist.display(), net))?;
        let ratio = judge(extracted, predicted).map_err(|e| format!("{}: {}", net, e));
        let shown = ratio.clone().map(|r| format!("{:.3}", r)).unwrap_or_else(|_| "-".into());
        writeln!(out, "{:<8} {:>9.3} fF {:>9.3} fF {:>8}", net, predicted * 1e15, extracted * 1e15, shown).unwrap();
        if let Err(e) = ratio {
            failed.push(e);
        }
    }
    if !failed.is_empty() {
        return Err(failed.join("; "));
    }
    writeln!(out, "each extracted bitline lies within {} to {} of its prediction", BAND.0, BAND.1).unwrap();
    Ok(out)
}

/// A SPICE number with an optional scale suffix (f, p, n, u, m, k).
pub fn parse_spice_number(text: &str) -> Option<f64> {
    if let Ok(v) = text.parse::<f64>() {
        return Some(v);
    }
    let split = text.find(|c: char| c.is_ascii_alphabetic() && c != 'e' && c != 'E')?;
    let (num, suffix) = text.split_at(split);
    let v: f64 = num.parse().ok()?;
    let scale = match suffix.to_lowercase().as_str() {
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        _ => return None,
    };
    Some(v * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn band_edges() {
        assert!(judge(0.7e-15, 1e-15).is_ok());
        assert!(judge(0.699e-15, 1e-15).is_err());
        assert!(judge(1.4e-15, 1e-15).is_ok());
        assert!(judge(1.401e-15, 1e-15).is_err());
        assert!(judge(1e-15, 0.0).is_err());
        assert!(judge(f64::NAN, 1e-15).is_err());
    }

    #[test]
    fn factor_of_two_is_caught_both_ways() {
        assert!(judge(2e-15, 1e-15).is_err());
        assert!(judge(0.5e-15, 1e-15).is_err());
    }

    #[test]
    fn numbers() {
        assert_eq!(parse_spice_number("2.9e-14"), Some(2.9e-14));
        assert!((parse_spice_number("29f").unwrap() - 29e-15).abs() < 1e-27);
        assert_eq!(parse_spice_number("abc"), None);
        assert_eq!(parse_spice_number("1x"), None);
    }

    #[test]
    fn caps_sum_both_orders() {
        let caps = vec![
            ("FG".to_string(), "AGG".to_string(), 1e-15),
            ("AGG".to_string(), "FG".to_string(), 2e-15),
            ("FG".to_string(), "CG".to_string(), 5e-15),
        ];
        assert!((between(&caps, "FG", "AGG") - 3e-15).abs() < 1e-27);
        assert!((between(&caps, "AGG", "FG") - 3e-15).abs() < 1e-27);
    }

    fn netlist(name: &str, body: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("libcage_pairs_{}_{}", name, std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("nvpair.spice");
        std::fs::write(&path, format!(".subckt nvpair RBL RBL_B DA DB SA SB\n{}.ends\n", body)).unwrap();
        path
    }

    /// Capacitors of the three pairs to VSS, side B's given apart.
    fn pair_caps(rbl_b: &str) -> String {
        format!(
            "C0 RBL VSS 1f\nC1 RBL_B VSS {}\nC2 DA VSS 3f\nC3 DB VSS 3f\nC4 SA CG 2f\nC5 SB CG 2f\n",
            rbl_b
        )
    }

    #[test]
    fn pair_limit_in_both_orders() {
        assert!(judge_pair(1e-15, 1.0195e-15).is_ok());
        assert!(judge_pair(1.0195e-15, 1e-15).is_ok());
        assert!(judge_pair(1e-15, 1.02e-15).is_ok());
        assert!(judge_pair(1e-15, 1.0205e-15).is_err());
        assert!(judge_pair(1.0205e-15, 1e-15).is_err());
        assert!(judge_pair(0.0, 0.0).is_err());
        assert!(judge_pair(f64::NAN, 1e-15).is_err());
    }

    #[test]
    fn pairs_of_a_netlist() {
        let good = netlist("good", &pair_caps("1.01f"));
        let text = pairs(&good).unwrap();
        assert!(text.contains("RBL/RBL_B"), "{}", text);
        assert!(text.contains("1.00 %"), "{}", text);

        let wide = netlist("wide", &pair_caps("1.0205f"));
        let reason = pairs(&wide).unwrap_err();
        assert!(reason.contains("RBL 1.000 fF and RBL_B 1.021 fF differ by 2.05 %"), "{}", reason);
        let narrow = netlist("narrow", &pair_caps("0.9795f"));
        assert!(pairs(&narrow).unwrap_err().contains("more than 2 %"));
        for path in [good, wide, narrow] {
            std::fs::remove_dir_all(path.parent().unwrap()).ok();
        }
    }

    #[test]
    fn inner_nets_in_lower_case() {
        let lower = netlist("lower", &pair_caps("1.01f").to_lowercase().replace("c0 rbl vss", "C0 rbl VSS"));
        let text = pairs(&lower).unwrap();
        assert!(text.contains("1.00 %"), "{}", text);
        let caps = vec![("rbl".to_string(), "vss".to_string(), 1e-15), ("RBL".to_string(), "x".to_string(), 2e-15)];
        assert!((total(&caps, "RBL").unwrap() - 3e-15).abs() < 1e-27);
        assert!((between(&caps, "VSS", "rbl") - 1e-15).abs() < 1e-27);
        assert_eq!(total(&caps, "RBL_B"), None);
        std::fs::remove_dir_all(lower.parent().unwrap()).ok();
    }

    #[test]
    fn pairs_refuse_missing_and_garbled() {
        let missing = netlist("missing", &pair_caps("1f").replace("C3 DB VSS 3f\n", ""));
        assert!(pairs(&missing).unwrap_err().contains("no capacitance on DB"));
        let garbled = netlist("garbled", &format!("{}C6 SA SB\n", pair_caps("1f")));
        assert!(pairs(&garbled).unwrap_err().contains("capacitor line with 3 fields"));
        let value = netlist("value", &pair_caps("1q"));
        assert!(pairs(&value).unwrap_err().contains("'1q' is not a value"));
        let absent = missing.parent().unwrap().join("absent.spice");
        assert!(pairs(&absent).is_err());
        for path in [missing, garbled, value] {
            std::fs::remove_dir_all(path.parent().unwrap()).ok();
        }
    }

    /// A prediction file and an extracted netlist of RBL and RBL_B.
    fn bitline_files(name: &str, rbl: &str, rbl_b: &str, pred: &str) -> (std::path::PathBuf, std::path::PathBuf) {
        let dir = std::env::temp_dir().join(format!("libcage_bitlines_{}_{}", name, std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("nvslice.spice");
        let body = format!("C0 rbl VSS {}\nC1 rbl_b VSS {}\nC2 rbl rbl_b 1f\n", rbl, rbl_b);
        std::fs::write(&netlist, format!(".subckt nvslice D Q\n{}.ends\n", body)).unwrap();
        let p = dir.join("nvslice.pred.spice");
        std::fs::write(&p, pred).unwrap();
        (netlist, p)
    }

    const PRED: &str = ".param c_pred_rbl = 5e-15\n.param c_pred_rbl_b = 5e-15\n";

    #[test]
    fn bitlines_at_the_band_edges() {
        // Totals 3.5 and 7 fF against 5 fF: both band edges
        let (n, p) = bitline_files("edges", "2.5f", "6f", PRED);
        let text = bitlines(&n, &p).unwrap();
        assert!(text.contains("0.700") && text.contains("1.400"), "{}", text);
        for (name, rbl, rbl_b) in [("low", "2.49f", "5f"), ("high", "5f", "6.01f"), ("half", "1.5f", "4f"), ("double", "4f", "9f")] {
            let (n, p) = bitline_files(name, rbl, rbl_b, PRED);
            assert!(bitlines(&n, &p).is_err(), "{} {}", rbl, rbl_b);
            std::fs::remove_dir_all(n.parent().unwrap()).ok();
        }
        std::fs::remove_dir_all(n.parent().unwrap()).ok();
    }

    #[test]
    fn bitlines_refuse_missing_and_garbled() {
        let (n, p) = bitline_files("missing", "4f", "4f", ".param c_pred_rbl = 5e-15\n");
        assert!(bitlines(&n, &p).unwrap_err().contains("no parameter c_pred_rbl_b"));
        let (n2, p2) = bitline_files("garbled", "4f", "4q", PRED);
        assert!(bitlines(&n2, &p2).unwrap_err().contains("'4q' is not a value"));
        let (n3, p3) = bitline_files("zero", "4f", "4f", ".param c_pred_rbl = 0\n.param c_pred_rbl_b = 5e-15\n");
        assert!(bitlines(&n3, &p3).is_err());
        std::fs::write(&n3, ".subckt nvslice D Q\nC0 rbl VSS 4f\n.ends\n").unwrap();
        std::fs::write(&p3, PRED).unwrap();
        assert!(bitlines(&n3, &p3).unwrap_err().contains("no capacitance on RBL_B"));
        assert!(bitlines(&n3.with_file_name("absent.spice"), &p3).is_err());
        for path in [n, n2, n3] {
            std::fs::remove_dir_all(path.parent().unwrap()).ok();
        }
    }

    #[test]
    fn garbled_inputs_fail() {
        let dir = std::env::temp_dir().join(format!("libcage_cmp_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("pred.spice");
        std::fs::write(&p, ".param c_pred_ficc = banana\n").unwrap();
        assert!(read_params(&p).is_err());
        std::fs::write(&p, "* only a comment\n").unwrap();
        assert!(read_params(&p).is_err());
        let n = dir.join("net.spice");
        std::fs::write(&n, "C1 FG CG\n").unwrap();
        assert!(read_caps(&n).is_err());
        std::fs::write(&n, ".subckt x FG CG\nC1 FG CG 1q\n.ends\n").unwrap();
        assert!(read_caps(&n).is_err());
        assert!(read_caps(&dir.join("missing.spice")).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
