// ------------------------------------------------------------------------------
// size/spec.rs : corners and read targets of the specification
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

/// The specification that sign-off runs, under the crate root.
pub const LIMITS: &str = "signoff/nvreg8.limits.toml";

/// Model sections that a corner may name.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Ranges a corner must lie in, as the characterisation script holds them.
pub const VDD_LIMITS: (f64, f64) = (1.0, 2.5);
pub const TEMP_LIMITS: (f64, f64) = (-60.0, 150.0);
pub const VCG_LIMITS: (f64, f64) = (0.0, 3.0);

pub fn limits_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// CG read level of the corner.
    pub vcg: f64,
}

#[derive(Clone, Debug)]
pub struct Spec {
    pub corners: Vec<Corner>,
    /// Every CG read level that sign-off applies, ascending.
    pub cg_levels: Vec<f64>,
    /// Least correct-sign bitline differential at SAE, restore.margin_mv.
    pub margin_mv: f64,
    pub source: String,
}

fn number(value: Option<&toml::Value>) -> Option<f64> {
    match value? {
        toml::Value::Float(f) => Some(*f),
        toml::Value::Integer(i) => Some(*i as f64),
        _ => None,
    }
    .filter(|v| v.is_finite())
}

fn within(value: Option<f64>, (low, high): (f64, f64)) -> Option<f64> {
    value.filter(|v| *v >= low && *v <= high)
}

impl Spec {
    pub fn read(path: &Path) -> Result<Spec, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read the corners from {}: {}", path.display(), e))?;
        Spec::parse(&text, LIMITS)
    }

    pub fn parse(text: &str, source: &str) -> Result<Spec, String> {
        let value: toml::Value = text.parse().map_err(|e| format!("{}: {}", source, e))?;
        let entries = value
            .get("corner")
            .and_then(|c| c.as_array())
            .filter(|list| !list.is_empty())
            .ok_or_else(|| format!("{}: no [[corner]] entries", source))?;

        // Corners
        let mut corners: Vec<Corner> = Vec::new();
        for (k, entry) in entries.iter().enumerate() {
            let what = format!("{}: corner {}", source, k + 1);
            let name = entry
                .get("name")
                .and_then(|n| n.as_str())
                .filter(|n| {
                    n.chars().next().is_some_and(|c| c.is_ascii_lowercase())
                        && n.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
                })
                .ok_or_else(|| format!("{} has no corner name", what))?;
            if corners.iter().any(|c| c.name == name) {
                return Err(format!("{}: second corner named {}", what, name));
            }
            let process = entry
                .get("process")
                .and_then(|p| p.as_str())
                .filter(|p| PROCESSES.contains(p))
                .ok_or_else(|| format!("{} ({}): process is none of {}", what, name, PROCESSES.join(", ")))?;
            let vdd = within(number(entry.get("vdd")), VDD_LIMITS)
                .ok_or_else(|| format!("{} ({}): vdd is not a supply of {} to {} V", what, name, VDD_LIMITS.0, VDD_LIMITS.1))?;
            let temp = within(number(entry.get("temp")), TEMP_LIMITS).ok_or_else(|| {
                format!("{} ({}): temp is not a temperature of {} to {} C", what, name, TEMP_LIMITS.0, TEMP_LIMITS.1)
            })?;
            let vcg = number(entry.get("params").and_then(|p| p.get("vcg")))
                .filter(|v| *v > VCG_LIMITS.0 && *v <= VCG_LIMITS.1)
                .ok_or_else(|| format!("{} ({}): params.vcg is not a CG level above 0 and up to {} V", what, name, VCG_LIMITS.1))?;
            corners.push(Corner { name: name.to_string(), process: process.to_string(), vdd, temp, vcg });
        }
        if !corners.iter().any(|c| c.name == "tt") {
            return Err(format!("{}: no corner named tt", source));
        }

        // CG levels: each corner's own and those of the CG window rows
        let specs: &[toml::Value] = value.get("spec").and_then(|s| s.as_array()).map(|v| v.as_slice()).unwrap_or(&[]);
        let mut cg_levels: Vec<f64> = corners.iter().map(|c| c.vcg).collect();
        for spec in specs {
            let Some(levels) = spec.get("at").and_then(|a| a.get("vcg")) else { continue };
            let name = spec.get("name").and_then(|n| n.as_str()).unwrap_or("a spec row");
            let list = levels.as_array().ok_or_else(|| format!("{}: {} at.vcg is not a list", source, name))?;
            for level in list {
                let v = number(Some(level))
                    .filter(|v| *v > VCG_LIMITS.0 && *v <= VCG_LIMITS.1)
                    .ok_or_else(|| format!("{}: {} at.vcg holds {:?}, not a CG level", source, name, level))?;
                cg_levels.push(v);
            }
        }
        cg_levels.sort_by(f64::total_cmp);
        cg_levels.dedup_by(|a, b| (*a - *b).abs() < 1e-9);

        // Margin target: the largest least differential of any restore.margin_mv row
        let mut margin_mv: Option<f64> = None;
        for spec in specs.iter().filter(|s| s.get("figure").and_then(|f| f.as_str()) == Some("restore.margin_mv")) {
            let name = spec.get("name").and_then(|n| n.as_str()).unwrap_or("a restore.margin_mv row");
            let min = number(spec.get("min"))
                .filter(|v| *v > 0.0)
                .ok_or_else(|| format!("{}: {} has no min above 0 mV", source, name))?;
            margin_mv = Some(margin_mv.map_or(min, |m: f64| m.max(min)));
        }
        let margin_mv = margin_mv.ok_or_else(|| format!("{}: no spec row of figure restore.margin_mv", source))?;

        Ok(Spec { corners, cg_levels, margin_mv, source: source.to_string() })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("{} has no corner named {}", self.source, name))
    }

    /// Supply of the tt corner, to which every corner's supply is a ratio.
    pub fn nominal_vdd(&self) -> f64 {
        self.corner("tt").map(|c| c.vdd).expect("parse keeps a tt corner")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> String {
        std::fs::read_to_string(limits_path()).unwrap()
    }

    #[test]
    fn committed_specification_reads() {
        let spec = Spec::read(&limits_path()).unwrap();
        let names: Vec<&str> = spec.corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "sf_cold", "fs_hot"]);
        let sf = spec.corner("sf_cold").unwrap();
        assert_eq!((sf.process.as_str(), sf.vdd, sf.temp, sf.vcg), ("sf", 1.71, -40.0, 1.4));
        assert_eq!(spec.cg_levels, vec![1.3, 1.4, 1.5]);
        assert_eq!(spec.margin_mv, 50.0);
        assert_eq!(spec.nominal_vdd(), 1.8);
        assert!(spec.corner("nokit").is_err());
    }

    #[test]
    fn missing_or_garbled_file_fails() {
        let missing = std::env::temp_dir().join("libcage_no_such_limits.toml");
        let reason = Spec::read(&missing).unwrap_err();
        assert!(reason.contains("cannot read the corners"), "{}", reason);
        for text in ["[[corner]\nname = \"tt\"\n", "kind = \"analog\"\n", "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n", ""] {
            assert!(Spec::parse(text, "limits").is_err(), "{}", text);
        }
    }

    /// The committed text with one line of the ff_hot corner changed.
    fn with(old: &str, new: &str) -> Result<Spec, String> {
        let text = committed();
        let block = "name    = \"ff_hot\"\nprocess = \"ff\"\nvdd     = 1.89\ntemp    = 85";
        assert!(text.contains(block));
        Spec::parse(&text.replace(block, &block.replace(old, new)), "limits")
    }

    #[test]
    fn values_just_past_their_limits() {
        assert!(with("vdd     = 1.89", "vdd     = 2.5").is_ok());
        assert!(with("vdd     = 1.89", "vdd     = 2.51").is_err());
        assert!(with("vdd     = 1.89", "vdd     = 0.99").is_err());
        assert!(with("vdd     = 1.89", "vdd     = \"1.89\"").is_err());
        assert!(with("vdd     = 1.89", "vdd     = nan").is_err());
        assert!(with("temp    = 85", "temp    = 150").is_ok());
        assert!(with("temp    = 85", "temp    = 151").is_err());
        assert!(with("temp    = 85", "temp    = -61").is_err());
        assert!(with("process = \"ff\"", "process = \"nokit\"").is_err());
        assert!(with("name    = \"ff_hot\"", "name    = \"tt\"").is_err());
        assert!(with("name    = \"ff_hot\"", "name    = \"ff hot\"").is_err());
        assert!(with("vdd     = 1.89", "vdd     = 1.89\nparams  = {vcg = 3.0}").is_err(), "params given twice");
    }

    #[test]
    fn cg_level_just_past_its_limit() {
        let text = committed();
        let line = "at     = {vcg = [1.3, 1.5]}";
        assert!(text.contains(line));
        let levels = |new: &str| Spec::parse(&text.replace(line, new), "limits").map(|s| s.cg_levels);
        assert_eq!(levels("at     = {vcg = [1.3, 3.0]}").unwrap(), vec![1.3, 1.4, 3.0]);
        assert!(levels("at     = {vcg = [1.3, 3.01]}").is_err());
        assert!(levels("at     = {vcg = [0.0, 1.5]}").is_err());
        assert!(levels("at     = {vcg = 1.3}").is_err());
        assert!(levels("at     = {vcg = [\"low\"]}").is_err());
        let corner = "params  = {vcg = 1.4}";
        assert!(Spec::parse(&text.replacen(corner, "params  = {vcg = 3.01}", 1), "limits").is_err());
        assert!(Spec::parse(&text.replacen(corner, "params  = {}", 1), "limits").is_err());
    }

    #[test]
    fn margin_is_the_largest_of_its_rows_in_both_orders() {
        let text = committed();
        let first = "figure = \"restore.margin_mv\"\nmin    = 50";
        let second = "figure  = \"restore.margin_mv\"\nmin     = 50";
        assert!(text.contains(first) && text.contains(second));
        let raised_first = text.replace(first, "figure = \"restore.margin_mv\"\nmin    = 60");
        let raised_second = text.replace(second, "figure  = \"restore.margin_mv\"\nmin     = 60");
        assert_eq!(Spec::parse(&raised_first, "limits").unwrap().margin_mv, 60.0);
        assert_eq!(Spec::parse(&raised_second, "limits").unwrap().margin_mv, 60.0);
        let none = text.replace("restore.margin_mv", "restore.other_mv");
        assert!(Spec::parse(&none, "limits").unwrap_err().contains("restore.margin_mv"));
        assert!(Spec::parse(&text.replace(first, "figure = \"restore.margin_mv\"\nmin    = 0"), "limits").is_err());
    }

    #[test]
    fn tt_corner_is_needed() {
        let text = committed().replace("name    = \"tt\"", "name    = \"typical\"");
        assert!(Spec::parse(&text, "limits").unwrap_err().contains("no corner named tt"));
    }
}
