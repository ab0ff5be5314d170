// ------------------------------------------------------------------------------
// size/facts.rs : device facts from the characterisation table
// ------------------------------------------------------------------------------

/// The committed table that scripts/characterise.py writes from the kit's models.
pub const SKY130A: &str = include_str!("sky130a_devices.tsv");
pub const SOURCE: &str = "src/size/sky130a_devices.tsv (scripts/characterise.py on the sky130A models)";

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

    #[test]
    fn committed_table_reads() {
        let f = Facts::sky130a().unwrap();
        assert!(!f.rows.is_empty());
    }
}
