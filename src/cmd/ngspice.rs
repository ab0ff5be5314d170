// ------------------------------------------------------------------------------
// cmd/ngspice.rs : ngspice runs of the own checks
// ------------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

/// The kit's combined model library under $PDK_ROOT, as the characterisation
/// script finds it.
pub fn models() -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    format!("{}/sky130A/libs.tech/combined/sky130.lib.spice", root)
}

/// Runs `ngspice -b DECK` in `dir` and returns what it printed. A failed start,
/// a non-zero exit or an error line in the output is refused.
pub fn run(dir: &Path, deck: &str) -> Result<String, String> {
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(dir)
        .output()
        .map_err(|e| format!("cannot run ngspice: {}", e))?;
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    std::fs::write(dir.join(format!("{}.log", deck)), &text).ok();
    if !out.status.success() {
        return Err(format!("ngspice on {} exited with {}", dir.join(deck).display(), out.status));
    }
    if let Some(line) = text.lines().find(|l| l.trim_start().to_lowercase().starts_with("error")) {
        return Err(format!("ngspice on {}: {}", dir.join(deck).display(), line.trim()));
    }
    Ok(text)
}

/// The values printed as `name = number`, one for each name asked for.
pub fn values(text: &str, names: &[&str]) -> Result<Vec<f64>, String> {
    names
        .iter()
        .map(|name| {
            let line = text
                .lines()
                .rev()
                .find(|l| l.split_once('=').map(|(n, _)| n.trim() == *name).unwrap_or(false))
                .ok_or_else(|| format!("ngspice printed no {}", name))?;
            let value = line.split_once('=').unwrap().1.trim();
            value
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("ngspice printed '{}' for {}", value, name))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_named_values() {
        let v = values("a = 1\nb = 2.5E-06\n", &["b", "a"]).unwrap();
        assert_eq!(v, vec![2.5e-6, 1.0]);
    }

    #[test]
    fn refuses_missing_and_garbled() {
        assert!(values("a = 1\n", &["a", "b"]).is_err());
        assert!(values("a = banana\n", &["a"]).is_err());
        assert!(values("a = nan\n", &["a"]).is_err());
        assert!(values("a = \n", &["a"]).is_err());
    }
}
