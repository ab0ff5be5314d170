// ------------------------------------------------------------------------------
// cmd/mod.rs : command dispatch and argument parsing
// ------------------------------------------------------------------------------

pub mod cap;
pub mod check;
pub mod compare;
pub mod emit;
pub mod leakcheck;
pub mod ngspice;
pub mod paircheck;
pub mod size;

use std::collections::BTreeMap;
use std::path::Path;

use crate::kit;

pub const USAGE: &str = "usage: libcage cap --target C --kit KIT [--out DIR] | cage-check FILE.gds [CELL] | compare --pred FILE --extracted DIR | compare --pairs EXTRACTED.spice | compare --bitlines EXTRACTED.spice --pred FILE | size --bits N --dvth V --vdd V --vcg-read V --out DIR | emit --views spice,gds DIR | leak-check DIR | pair-check DIR | check DIR";

/// Runs one command and returns what it prints. Nothing is written on error.
pub fn run(args: &[String]) -> Result<String, String> {
    let Some((command, rest)) = args.split_first() else {
        return Err(USAGE.to_string());
    };
    match command.as_str() {
        "cap" => cap::run(rest),
        "cage-check" => cage_check(rest),
        "compare" => compare::run(rest),
        "size" => size::run(rest),
        "emit" => emit::run(rest),
        "leak-check" => leakcheck::run(rest),
        "pair-check" => paircheck::run(rest),
        "help" | "--help" | "-h" => Ok(format!("{}\n", USAGE)),
        other => Err(format!("unknown command '{}': {}", other, USAGE)),
    }
}

/// Splits `--key value` pairs and bare words. Every flag takes a value.
pub fn flags(args: &[String], known: &[&str]) -> Result<(BTreeMap<String, String>, Vec<String>), String> {
    let mut map = BTreeMap::new();
    let mut words = Vec::new();
    let mut i = 0;
    while i < args.len() {
        let a = &args[i];
        if let Some(key) = a.strip_prefix("--") {
            if !known.contains(&key) {
                return Err(format!("unknown option '{}'", a));
            }
            let value = args
                .get(i + 1)
                .filter(|v| !v.starts_with("--"))
                .ok_or_else(|| format!("option '{}' needs a value", a))?;
            if map.insert(key.to_string(), value.clone()).is_some() {
                return Err(format!("option '{}' given twice", a));
            }
            i += 2;
        } else {
            words.push(a.clone());
            i += 1;
        }
    }
    Ok((map, words))
}

/// Reads a capacitance such as 30f, 30fF, 0.03pF or 3e-14F, in farads.
pub fn parse_capacitance(text: &str) -> Result<f64, String> {
    let t = text.trim();
    let body = t.strip_suffix('F').unwrap_or(t);
    let (number, scale) = match body.chars().last() {
        Some('a') => (&body[..body.len() - 1], 1e-18),
        Some('f') => (&body[..body.len() - 1], 1e-15),
        Some('p') => (&body[..body.len() - 1], 1e-12),
        Some('n') => (&body[..body.len() - 1], 1e-9),
        Some('u') => (&body[..body.len() - 1], 1e-6),
        _ if t.ends_with('F') => (body, 1.0),
        _ => return Err(format!("'{}' is not a capacitance: give a unit, as in 30f or 30fF", text)),
    };
    let value: f64 = number
        .parse()
        .map_err(|_| format!("'{}' is not a capacitance", text))?;
    if !value.is_finite() {
        return Err(format!("'{}' is not a capacitance", text));
    }
    if value <= 0.0 {
        return Err(format!("target {} must be above zero", text));
    }
    Ok(value * scale)
}

fn cage_check(args: &[String]) -> Result<String, String> {
    let (_, words) = flags(args, &[])?;
    let (file, cell) = match words.as_slice() {
        [file] => (file, None),
        [file, cell] => (file, Some(cell.as_str())),
        _ => return Err("usage: libcage cage-check FILE.gds [CELL]".into()),
    };
    let kit = kit::by_name("sky130A")?;
    let reports = crate::ficc::check::check_gds(&kit, Path::new(file), cell)?;
    let mut out = String::new();
    for (name, report) in reports {
        out += &format!(
            "{}: cage closed, {} via1 and {} via2 on the ring, largest gaps {:.3} and {:.3} um, \
             FG exit {:.3} x {:.3} um\n",
            name,
            report.via1_count,
            report.via2_count,
            report.via1_gap as f64 / 1000.0,
            report.via2_gap as f64 / 1000.0,
            report.exit.width() as f64 / 1000.0,
            report.exit.height() as f64 / 1000.0
        );
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitance_forms() {
        assert!((parse_capacitance("30f").unwrap() - 30e-15).abs() < 1e-24);
        assert!((parse_capacitance("30fF").unwrap() - 30e-15).abs() < 1e-24);
        assert!((parse_capacitance("0.03p").unwrap() - 30e-15).abs() < 1e-24);
        assert!((parse_capacitance("3e-14F").unwrap() - 30e-15).abs() < 1e-24);
        assert!(parse_capacitance("30").is_err());
        assert!(parse_capacitance("30V").is_err());
        assert!(parse_capacitance("0f").is_err());
        assert!(parse_capacitance("-5f").is_err());
        assert!(parse_capacitance("xf").is_err());
        assert!(parse_capacitance("inff").is_err());
    }

    #[test]
    fn flags_refuse_garble() {
        let args: Vec<String> = ["--target", "30f", "--kit"].iter().map(|s| s.to_string()).collect();
        assert!(flags(&args, &["target", "kit"]).is_err());
        let args: Vec<String> = ["--bogus", "1"].iter().map(|s| s.to_string()).collect();
        assert!(flags(&args, &["target"]).is_err());
    }
}
