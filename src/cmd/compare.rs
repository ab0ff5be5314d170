// ------------------------------------------------------------------------------
// cmd/compare.rs : predicted against extracted capacitance
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::flags;

/// Extracted over predicted must lie in this band, which a factor of 2 leaves.
pub const BAND: (f64, f64) = (0.7, 1.4);

/// One comparison: cell, the two nets, the name of the predicted value.
const ROWS: [(&str, &str, &str, &str); 3] = [
    ("ficc", "FG", "CG", "c_pred_ficc"),
    ("comb_probe", "FG", "CG", "c_pred_comb"),
    ("comb_probe", "FG", "AGG", "c_pred_agg_comb"),
];

pub fn run(args: &[String]) -> Result<String, String> {
    let (opts, words) = flags(args, &["pred", "extracted"])?;
    if let Some(w) = words.first() {
        return Err(format!("unexpected argument '{}'", w));
    }
    let pred = opts.get("pred").ok_or("--pred FILE is required")?;
    let extracted = opts.get("extracted").ok_or("--extracted DIR is required")?;
    let params = read_params(Path::new(pred))?;
    let mut out = String::new();
    let mut failed = Vec::new();
    writeln!(out, "{:<12} {:<8} {:>12} {:>12} {:>8}", "cell", "nets", "predicted", "extracted", "ratio").unwrap();
    for (cell, a, b, key) in ROWS {
        let predicted = *params
            .get(key)
            .ok_or_else(|| format!("{}: no parameter {}", pred, key))?;
        let netlist = Path::new(extracted).join(format!("{}.spice", cell));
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

pub fn between(caps: &[(String, String, f64)], a: &str, b: &str) -> f64 {
    caps.iter()
        .filter(|(x, y, _)| (x == a && y == b) || (x == b && y == a))
        .map(|(_, _, v)| v)
        .sum()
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
