// ------------------------------------------------------------------------------
// size/facts.rs : device facts from the characterisation table
// ------------------------------------------------------------------------------

/// The committed table that scripts/characterise.py writes from the kit's models.
pub const SKY130A: &str = include_str!("sky130a_devices.tsv");
pub const SOURCE: &str = "src/size/sky130a_devices.tsv (scripts/characterise.py on the sky130A models)";

/// Corner and quantity prefix of the off currents, one row per drain level.
pub const IOFF_CORNER: &str = "ff_hot";
pub const IOFF_PREFIX: &str = "ioff_vds";

#[derive(Clone, Debug, PartialEq)]
pub struct Fact {
    pub quantity: String,
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub corner: String,
    pub value: f64,
    pub unit: String,
}

#[derive(Clone, Debug, Default)]
pub struct Facts {
    pub rows: Vec<Fact>,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-6
}

impl Facts {
    /// Reads the tab-separated table. Every line that is not a comment, the
    /// header or blank must be a whole row, or the table is refused.
    pub fn parse(text: &str) -> Result<Facts, String> {
        let mut rows = Vec::new();
        for (n, line) in text.lines().enumerate() {
            let t = line.trim_end();
            if t.trim().is_empty() || t.starts_with('#') || t.starts_with("quantity\t") {
                continue;
            }
            let cols: Vec<&str> = t.split('\t').collect();
            if cols.len() != 7 {
                return Err(format!("device table line {}: {} columns, expected 7", n + 1, cols.len()));
            }
            let num = |s: &str, what: &str| -> Result<f64, String> {
                s.trim()
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| format!("device table line {}: {} '{}' is not a number", n + 1, what, s))
            };
            rows.push(Fact {
                quantity: cols[0].to_string(),
                device: cols[1].to_string(),
                w_um: num(cols[2], "w_um")?,
                l_um: num(cols[3], "l_um")?,
                corner: cols[4].to_string(),
                value: num(cols[5], "value")?,
                unit: cols[6].trim().to_string(),
            });
        }
        if rows.is_empty() {
            return Err("device table holds no rows".into());
        }
        Ok(Facts { rows })
    }

    pub fn sky130a() -> Result<Facts, String> {
        Facts::parse(SKY130A)
    }

    pub fn get(&self, quantity: &str, device: &str, w: f64, l: f64, corner: &str) -> Result<f64, String> {
        self.rows
            .iter()
            .find(|r| r.quantity == quantity && r.device == device && same(r.w_um, w) && same(r.l_um, l) && r.corner == corner)
            .map(|r| r.value)
            .ok_or_else(|| {
                format!(
                    "device table has no {} of {} at W {} um, L {} um, corner {}",
                    quantity, device, w, l, corner
                )
            })
    }

    /// Every (corner, value) of a quantity at one size.
    pub fn corners(&self, quantity: &str, device: &str, w: f64, l: f64) -> Vec<(String, f64)> {
        self.rows
            .iter()
            .filter(|r| r.quantity == quantity && r.device == device && same(r.w_um, w) && same(r.l_um, l))
            .map(|r| (r.corner.clone(), r.value))
            .collect()
    }

    /// The (W, L) sizes at which a quantity of a device was characterised.
    pub fn sizes(&self, quantity: &str, device: &str) -> Vec<(f64, f64)> {
        let mut out: Vec<(f64, f64)> = Vec::new();
        for r in self.rows.iter().filter(|r| r.quantity == quantity && r.device == device) {
            if !out.iter().any(|(w, l)| same(*w, r.w_um) && same(*l, r.l_um)) {
                out.push((r.w_um, r.l_um));
            }
        }
        out
    }

    /// The (W, L) sizes at which the off current of a device was characterised.
    pub fn ioff_sizes(&self, device: &str) -> Vec<(f64, f64)> {
        let mut out: Vec<(f64, f64)> = Vec::new();
        for r in self.rows.iter().filter(|r| r.quantity.starts_with(IOFF_PREFIX) && r.device == device) {
            if !out.iter().any(|(w, l)| same(*w, r.w_um) && same(*l, r.l_um)) {
                out.push((r.w_um, r.l_um));
            }
        }
        out
    }

    /// Off current in pA at drain level `vds`, log-linear in Vds between the
    /// characterised levels of the size. A level outside them is refused.
    pub fn ioff(&self, device: &str, w: f64, l: f64, vds: f64) -> Result<f64, String> {
        let mut levels: Vec<(f64, f64)> = Vec::new();
        for r in self.rows.iter().filter(|r| {
            r.device == device && same(r.w_um, w) && same(r.l_um, l) && r.corner == IOFF_CORNER
        }) {
            let Some(level) = r.quantity.strip_prefix(IOFF_PREFIX) else { continue };
            let level: f64 = level
                .parse()
                .map_err(|_| format!("device table: '{}' names no drain level", r.quantity))?;
            if !(r.value > 0.0) {
                return Err(format!("device table: {} of {} is {} pA, not positive", r.quantity, device, r.value));
            }
            levels.push((level, r.value));
        }
        levels.sort_by(|a, b| a.0.total_cmp(&b.0));
        let missing = || {
            format!(
                "device table has no off current of {} at W {} um, L {} um, {:.3} V",
                device, w, l, vds
            )
        };
        if levels.len() < 2 {
            return Err(missing());
        }
        let span = levels
            .windows(2)
            .find(|pair| vds >= pair[0].0 && vds <= pair[1].0)
            .ok_or_else(|| {
                format!(
                    "{} (characterised from {} to {} V)",
                    missing(),
                    levels[0].0,
                    levels[levels.len() - 1].0
                )
            })?;
        let ((v0, i0), (v1, i1)) = (span[0], span[1]);
        if vds == v0 {
            return Ok(i0);
        }
        if vds == v1 {
            return Ok(i1);
        }
        let t = (vds - v0) / (v1 - v0);
        Ok((i0.ln() + t * (i1.ln() - i0.ln())).exp())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "# generated\nquantity\tdevice\tw_um\tl_um\tcorner\tvalue\tunit\n\
vth\tnfet_g5v0d10v5\t1.0\t0.8\ttt\t0.75\tV\n\
vth\tnfet_g5v0d10v5\t1.0\t0.8\tss_cold\t0.91\tV\n";

    #[test]
    fn reads_rows() {
        let f = Facts::parse(SAMPLE).unwrap();
        assert_eq!(f.rows.len(), 2);
        assert_eq!(f.get("vth", "nfet_g5v0d10v5", 1.0, 0.8, "ss_cold").unwrap(), 0.91);
        assert!(f.get("vth", "nfet_g5v0d10v5", 1.0, 0.8, "ff_hot").is_err());
        assert_eq!(f.sizes("vth", "nfet_g5v0d10v5"), vec![(1.0, 0.8)]);
    }

    #[test]
    fn refuses_garble() {
        assert!(Facts::parse("vth\tnfet\t1.0\t0.8\ttt\tabc\tV\n").is_err());
        assert!(Facts::parse("vth\tnfet\t1.0\t0.8\ttt\n").is_err());
        assert!(Facts::parse("# only comments\n").is_err());
        assert!(Facts::parse("vth\tnfet\t1.0\t0.8\ttt\tNaN\tV\n").is_err());
    }

    const LEVELS: &str = "ioff_vds1.70\tpfet_01v8\t0.42\t0.50\tff_hot\t2.0\tpA\n\
ioff_vds1.89\tpfet_01v8\t0.42\t0.50\tff_hot\t2.5\tpA\n\
ioff_vds2.08\tpfet_01v8\t0.42\t0.50\tff_hot\t4.0\tpA\n";

    #[test]
    fn off_current_between_levels() {
        let f = Facts::parse(LEVELS).unwrap();
        assert_eq!(f.ioff("pfet_01v8", 0.42, 0.5, 1.89).unwrap(), 2.5);
        assert_eq!(f.ioff("pfet_01v8", 0.42, 0.5, 1.70).unwrap(), 2.0);
        assert_eq!(f.ioff("pfet_01v8", 0.42, 0.5, 2.08).unwrap(), 4.0);
        // Halfway in Vds is the geometric mean
        let mid = f.ioff("pfet_01v8", 0.42, 0.5, (1.89 + 2.08) / 2.0).unwrap();
        assert!((mid - (2.5f64 * 4.0).sqrt()).abs() < 1e-9, "{}", mid);
        assert_eq!(f.ioff_sizes("pfet_01v8"), vec![(0.42, 0.5)]);
    }

    #[test]
    fn off_current_outside_the_levels_is_refused() {
        let f = Facts::parse(LEVELS).unwrap();
        assert!(f.ioff("pfet_01v8", 0.42, 0.5, 1.70 - 1e-6).is_err());
        assert!(f.ioff("pfet_01v8", 0.42, 0.5, 2.08 + 1e-6).is_err());
        assert!(f.ioff("pfet_01v8", 0.42, 1.0, 1.89).is_err());
        assert!(f.ioff("nfet_01v8", 0.42, 0.5, 1.89).is_err());
        let one = Facts::parse(&LEVELS.lines().nth(1).unwrap().to_string()).unwrap();
        assert!(one.ioff("pfet_01v8", 0.42, 0.5, 1.89).is_err());
        let negative = Facts::parse(&LEVELS.replace("\t2.0\t", "\t-2.0\t")).unwrap();
        assert!(negative.ioff("pfet_01v8", 0.42, 0.5, 1.89).is_err());
    }

    #[test]
    fn committed_off_currents_cover_every_supply() {
        let f = Facts::sky130a().unwrap();
        for device in ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_g5v0d10v5"] {
            let sizes = f.ioff_sizes(device);
            assert!(!sizes.is_empty(), "{}", device);
            for (w, l) in sizes {
                for vdd in [crate::size::VDD_RANGE.0, 1.8, crate::size::VDD_RANGE.1] {
                    assert!(f.ioff(device, w, l, 1.05 * vdd).is_ok(), "{} W {} L {} at {}", device, w, l, vdd);
                }
            }
        }
    }

    #[test]
    fn committed_table_reads() {
        let f = Facts::sky130a().unwrap();
        assert!(!f.rows.is_empty());
    }
}
