// ------------------------------------------------------------------------------
// cmd/emit.rs : libcage emit, views of a sized design
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use super::cap;
use super::compare;
use crate::cells::{control, devices, pair, register, sense, slice};
use crate::device::MosSize;
use crate::geom::um;
use crate::ficc::GENERATOR;
use crate::kit::{self, Kit};
use crate::layout::Cell;
use crate::size::{self, facts::Facts, read};
use crate::views::datasheet::Sheet;

/// W L of the FG device that the FiCC cells draw.
const FG_AREA_UM2: f64 = 1.0 * 0.8;

/// A view that emit can be asked for.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum View {
    Spice,
    Gds,
    Lef,
    Verilog,
    Datasheet,
}

impl View {
    pub const ALL: [View; 5] = [View::Spice, View::Gds, View::Lef, View::Verilog, View::Datasheet];

    pub fn name(self) -> &'static str {
        match self {
            View::Spice => "spice",
            View::Gds => "gds",
            View::Lef => "lef",
            View::Verilog => "verilog",
            View::Datasheet => "datasheet",
        }
    }

    pub fn parse(text: &str) -> Result<View, String> {
        View::ALL.into_iter().find(|v| v.name() == text).ok_or_else(|| {
            let names: Vec<&str> = View::ALL.iter().map(|v| v.name()).collect();
            format!("unknown view '{}': known views are {}", text, names.join(", "))
        })
    }
}

/// The register top and its width in bits.
pub const REGISTER: (&str, usize) = ("nvreg8", 8);

/// Key of [offset] in design.toml with the predicted CG-referred sigma of the
/// read path in mV. `size` writes the FG pair's sigma there until it sizes the
/// whole read path.
pub const OFFSET_SIGMA_KEY: &str = "sigma_mv";

/// File that the offset and restore benches include for the predicted sigma
/// and restore delay.
pub const OFFSET_PREDICTION: &str = "predicted.inc";

/// Key of [delay] in design.toml with the predicted restore delay in ns.
pub const DELAY_KEY: &str = "t_restore_ns";

/// File with the bitline wiring capacitance predicted from the drawn slice.
pub const BITLINE_PREDICTION: &str = "nvslice.pred.spice";

/// The values of design.toml that the views need.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub c_target_ff: f64,
    pub thin_l_um: f64,
    /// W and L of the sense amplifier's input pair.
    pub sense_w_um: f64,
    pub sense_l_um: f64,
}

/// A number of design.toml, written as a float or a whole number.
pub(crate) fn number(value: &toml::Value, table: &str, key: &str) -> Result<f64, String> {
    value
        .get(table)
        .and_then(|t| t.get(key))
        .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
        .ok_or_else(|| format!("design.toml: no {}.{}", table, key))
}

pub fn read_design(text: &str) -> Result<Design, String> {
    let value: toml::Value = text.parse().map_err(|e| format!("design.toml: {}", e))?;
    let c_target_ff = value
        .get("ficc")
        .and_then(|f| f.get("c_target_ff"))
        .and_then(|v| v.as_float())
        .ok_or("design.toml: no ficc.c_target_ff")?;
    let thin_l_um = value
        .get("leakage")
        .and_then(|l| l.get("device"))
        .and_then(|d| d.as_array())
        .and_then(|list| {
            list.iter()
                .find(|d| d.get("role").and_then(|r| r.as_str()) == Some("read gate"))
        })
        .and_then(|d| d.get("l_um"))
        .and_then(|v| v.as_float())
        .ok_or("design.toml: no read gate in leakage.device")?;
    let design = Design {
        c_target_ff,
        thin_l_um,
        sense_w_um: number(&value, "sense", "input_w_um")?,
        sense_l_um: number(&value, "sense", "input_l_um")?,
    };
    design.check(&Facts::sky130a()?)?;
    Ok(design)
}

impl Design {
    /// Every value within what `libcage size` can write, before anything is drawn.
    pub fn check(&self, facts: &Facts) -> Result<(), String> {
        let (least, largest) = size::ficc_target_range(facts, FG_AREA_UM2)?;
        if !(self.c_target_ff >= least && self.c_target_ff <= largest) {
            return Err(format!(
                "design.toml: ficc.c_target_ff {} is outside {:.2} to {:.2} fF, the targets that libcage size can write",
                self.c_target_ff, least, largest
            ));
        }
        let lengths = size::thin_lengths(facts);
        if !lengths.iter().any(|l| (l - self.thin_l_um).abs() < 1e-9) {
            let list: Vec<String> = lengths.iter().map(|l| l.to_string()).collect();
            return Err(format!(
                "design.toml: read gate l_um {} is none of the lengths that libcage size can choose ({} um)",
                self.thin_l_um,
                list.join(", ")
            ));
        }
        let widths: Vec<f64> = facts
            .sizes("sigma_vth", read::SENSE_DEVICE)
            .into_iter()
            .filter(|(_, l)| (l - read::SENSE_L).abs() < 1e-9)
            .map(|(w, _)| w)
            .collect();
        let chosen = |w: f64| widths.iter().any(|x| (x - w).abs() < 1e-9);
        if (self.sense_l_um - read::SENSE_L).abs() > 1e-9 || !chosen(self.sense_w_um) {
            let list: Vec<String> = widths.iter().map(|w| w.to_string()).collect();
            return Err(format!(
                "design.toml: sense input W {} um, L {} um is not a size that libcage size can choose (W {} um at L {} um)",
                self.sense_w_um,
                self.sense_l_um,
                list.join(", "),
                read::SENSE_L
            ));
        }
        Ok(())
    }
}

/// The predicted offset sigma in mV, above zero and under the threshold step.
pub fn read_offset_sigma(text: &str) -> Result<f64, String> {
    let value: toml::Value = text.parse().map_err(|e| format!("design.toml: {}", e))?;
    let sigma = value
        .get("offset")
        .and_then(|o| o.get(OFFSET_SIGMA_KEY))
        .and_then(|v| v.as_float())
        .ok_or_else(|| format!("design.toml: no offset.{}", OFFSET_SIGMA_KEY))?;
    let dvth_mv = value
        .get("request")
        .and_then(|r| r.get("dvth"))
        .and_then(|v| v.as_float())
        .ok_or("design.toml: no request.dvth")?
        * 1e3;
    if !(sigma > 0.0 && sigma < dvth_mv) {
        return Err(format!(
            "design.toml: offset.{} {} is not above 0 and under the threshold step of {} mV",
            OFFSET_SIGMA_KEY, sigma, dvth_mv
        ));
    }
    Ok(sigma)
}

/// The predicted restore delay in ns, from RE to the last Q, above zero and
/// finite.
pub fn read_restore_delay(text: &str) -> Result<f64, String> {
    let value: toml::Value = text.parse().map_err(|e| format!("design.toml: {}", e))?;
    let delay = value
        .get("delay")
        .and_then(|d| d.get(DELAY_KEY))
        .and_then(|v| v.as_float())
        .ok_or_else(|| format!("design.toml: no delay.{}", DELAY_KEY))?;
    if !(delay.is_finite() && delay > 0.0) {
        return Err(format!("design.toml: delay.{} {} is not a time above zero", DELAY_KEY, delay));
    }
    Ok(delay)
}

/// Writes the predicted wiring capacitance of RBL and RBL_B, in farads, for
/// `libcage compare --bitlines`.
pub fn write_bitline_prediction(dir: &Path, rbl_ff: f64, rbl_b_ff: f64) -> Result<(), String> {
    let text = format!(
        "* {} : generated by {} emit, do not edit\n.param {} = {:.6e}\n.param {} = {:.6e}\n",
        BITLINE_PREDICTION,
        GENERATOR,
        compare::BITLINE_KEYS[0].1,
        rbl_ff * 1e-15,
        compare::BITLINE_KEYS[1].1,
        rbl_b_ff * 1e-15
    );
    std::fs::write(dir.join(BITLINE_PREDICTION), text).map_err(|e| format!("cannot write {}: {}", BITLINE_PREDICTION, e))
}

pub fn write_predictions(dir: &Path, sigma_mv: f64, delay_ns: f64) -> Result<(), String> {
    let text = format!(
        "* {} : generated by {} emit, do not edit\n.param sigma_offset_mv = {:.4}\n.param t_restore_pred_ns = {:.4}\n",
        OFFSET_PREDICTION, GENERATOR, sigma_mv, delay_ns
    );
    std::fs::write(dir.join(OFFSET_PREDICTION), text)
        .map_err(|e| format!("cannot write {}: {}", OFFSET_PREDICTION, e))
}

pub const HELP: &str = "\
Inputs:
  DIR/design.toml  the sizing that libcage size wrote, bounded before anything is drawn
  --views LIST     any of spice, gds, lef, verilog, datasheet, separated by commas
                   (spice,gds,lef when not given)
  --run RUNDIR     for the datasheet, the folder of a signoff run of nvreg8: report.json,
                   spec/table.md, spec/values.csv, spec/restore/tt/run.sp, run.log and
                   restore_wave.txt, and spec/pattern/tt/run.sp where the pattern bench ran
  DIR/antenna.txt  for the datasheet, the output of scripts/antenna.py on DIR/nvreg8.gds,
                   newer than that file

Outputs, into DIR:
  CELL.spice, CELL.gds, CELL.lef  the views asked for, of nvreg8, nvctrl, nvreplica,
                                  nvslice, nvslice_x2, nvpair, nvpair_x2, nvsense,
                                  nvsense_x2, ficc, ficc_probe, comb_probe and the
                                  device test cells
  ficc.pred.spice, cap.txt        predicted FiCC capacitances and their table, with a
                                  spice, gds or lef view
  predicted.inc                   predicted offset sigma and restore time, likewise
  nvslice.pred.spice              predicted bitline wiring capacitance, likewise
  nvreg8.v                        behavioural Verilog model of the register (view verilog)
  nvreg8_datasheet.rst            datasheet of the register with the figures of the run,
  nvreg8_margin.svg,              its plots of the margin per corner and of the restore
  nvreg8_restore.svg              waveform at tt (view datasheet)
  standard output                 the files written, the area per bit and of the register

Exit codes:
  0  views written
  1  design.toml missing, garbled or out of range, an unknown kit, a cell that can't
     be drawn, an input of the datasheet missing or garbled, or --run without the
     datasheet view, nothing written; or DIR could not be written
  2  usage error, an unknown view or the datasheet view without --run among them";

#[derive(Debug, clap::Args)]
pub struct Args {
    /// Views to write, separated by commas
    #[arg(long, value_name = "LIST", value_delimiter = ',', value_parser = View::parse, default_value = "spice,gds,lef", action = clap::ArgAction::Set)]
    pub views: Vec<View>,

    /// Process kit
    #[arg(long, value_name = "KIT", default_value = "sky130A")]
    pub kit: String,

    /// Folder of the signoff run that the datasheet takes its figures from
    #[arg(long, value_name = "RUNDIR", required_if_eq("views", "datasheet"))]
    pub run: Option<PathBuf>,

    /// Folder of the sized design, where the views are written
    #[arg(value_name = "DIR")]
    pub dir: PathBuf,
}

pub fn run(args: &Args) -> Result<String, String> {
    let views = &args.views;
    let sheet_asked = views.contains(&View::Datasheet);
    if args.run.is_some() && !sheet_asked {
        return Err("--run is read by the datasheet view alone, which --views does not name".into());
    }
    let kit = kit::by_name(&args.kit)?;
    let dir = args.dir.as_path();
    let text = std::fs::read_to_string(dir.join("design.toml"))
        .map_err(|e| format!("{}: {}", dir.join("design.toml").display(), e))?;
    let design = read_design(&text)?;
    let model = if views.contains(&View::Verilog) || sheet_asked { Some(crate::views::verilog::read_design(&text)?) } else { None };
    let sigma_offset_mv = read_offset_sigma(&text)?;
    let delay_ns = read_restore_delay(&text)?;
    let (name, bits) = REGISTER;
    let sheet = match (&args.run, sheet_asked) {
        (Some(run), true) => Some(Sheet::read(run, dir, name, bits)?),
        (None, true) => return Err("the datasheet view needs --run RUNDIR".into()),
        _ => None,
    };
    let ficc = cap::build(&kit, design.c_target_ff)?;
    let (mut cells, bitlines) = build(&kit, &design, &ficc)?;
    for built in [&ficc.design.element, &ficc.probe, &ficc.comb] {
        cells.push((built.cell.clone(), built.schematic.to_spice(GENERATOR)));
    }

    // The datasheet's text is made before any file is written
    let sheet_files = match (&sheet, &model) {
        (Some(sheet), Some(model)) => {
            let mut area = Vec::new();
            for part in ["nvpair", "nvsense", "nvslice", "nvctrl", "nvreplica", name] {
                let (w, h) = drawn_size(&cells, part)?;
                area.push((part.to_string(), w, h));
            }
            sheet.files(model, &area)?
        }
        _ => Vec::new(),
    };

    let mut written = Vec::new();
    let drawn = views.iter().any(|v| matches!(v, View::Spice | View::Gds | View::Lef));
    for (cell, spice) in &cells {
        write(&kit, dir, cell, spice, views)?;
        if drawn {
            written.push(cell.name.clone());
        }
    }
    // The predictions go with the drawn views, so the datasheet view alone
    // leaves untouched what a sign-off run has just read
    if drawn {
        cap::write_predictions(&ficc, dir)?;
        write_predictions(dir, sigma_offset_mv, delay_ns)?;
        written.push(OFFSET_PREDICTION.to_string());
        write_bitline_prediction(dir, bitlines.0, bitlines.1)?;
        written.push(BITLINE_PREDICTION.to_string());
    }
    if let (Some(model), true) = (&model, views.contains(&View::Verilog)) {
        written.push(crate::views::verilog::write_verilog(dir, model)?);
    }
    written.extend(Sheet::write(dir, &sheet_files)?);
    let mut out = format!("wrote {} into {}\n", written.join(", "), dir.display());
    out.push_str(&area_per_bit(&cells)?);
    Ok(out)
}

/// Width and height of a drawn cell in um.
pub fn drawn_size(cells: &[(Cell, String)], name: &str) -> Result<(f64, f64), String> {
    let extent = cells
        .iter()
        .find(|(c, _)| c.name == name)
        .and_then(|(c, _)| c.extent())
        .ok_or_else(|| format!("no drawn {} to measure", name))?;
    Ok((extent.width() as f64 / 1e3, extent.height() as f64 / 1e3))
}

/// Area of one bit, the slice and its two parts, and of the register and
/// its parts, as drawn, with the register's area per bit.
pub fn area_per_bit(cells: &[(Cell, String)]) -> Result<String, String> {
    let size = |name: &str| drawn_size(cells, name);
    let mut out = String::from("area per bit\n");
    for name in ["nvpair", "nvsense", "nvslice"] {
        let (w, h) = size(name)?;
        out.push_str(&format!("  {:<9} {:>6.2} x {:>6.2} um {:>8.2} um2\n", name, w, h, w * h));
    }
    let (name, bits) = REGISTER;
    out.push_str("register area\n");
    for part in ["nvctrl", "nvreplica", name] {
        let (w, h) = size(part)?;
        out.push_str(&format!("  {:<9} {:>6.2} x {:>6.2} um {:>8.2} um2\n", part, w, h, w * h));
    }
    let (w, h) = size(name)?;
    out.push_str(&format!("  {:<9} {:>27.2} um2\n", "per bit", w * h / bits as f64));
    Ok(out)
}

fn thin_size(design: &Design) -> MosSize {
    MosSize { w: um(crate::size::THIN_W), l: um(design.thin_l_um), fingers: 1 }
}

/// The bit slice and two slices abutted, its pair and periphery alone and
/// two of each abutted, and the device test cells of a design, with their
/// schematics. The periphery is the one in the slice, at its pitch. With
/// them, the predicted wiring capacitance of RBL and RBL_B in fF.
pub fn build(kit: &Kit, design: &Design, ficc: &cap::CapResult) -> Result<(Vec<(Cell, String)>, (f64, f64)), String> {
    let thin = thin_size(design);
    let sizes = read::sense_sizes(design.sense_w_um, design.sense_l_um);
    let bit = slice::layout(kit, &ficc.design.ficc, thin, &sizes)?;
    let bitlines = slice::bitline_wire_ff(kit, &bit)?;
    let (cell, schematic) = slice::array(&bit, 2);
    let mut out = vec![(bit.cell.clone(), bit.schematic.to_spice(GENERATOR)), (cell, schematic.to_spice(GENERATOR))];
    for built in [bit.pair.built.clone(), pair::array(&bit.pair, 2)] {
        let spice = built.schematic.to_spice(GENERATOR);
        out.push((built.cell, spice));
    }
    for drawn in [bit.sense.clone(), sense::nvsense_x2(&bit.sense, &bit.crossing)] {
        let spice = drawn.schematic.to_spice(GENERATOR);
        out.push((drawn.cell, spice));
    }
    let replica = control::replica_layout(kit, &bit, thin, &sizes)?;
    let ctrl = control::layout(kit, register::control_edges(&replica.cell)?, bit.height())?;
    let (name, bits) = REGISTER;
    let top = register::layout(kit, name, &ctrl, &replica, &bit, bits, register::register_schematic(name, bits, thin, &sizes))?;
    out.push((ctrl.cell.clone(), control::control_schematic().to_spice(GENERATOR)));
    out.push((replica.cell.clone(), replica.schematic.to_spice(GENERATOR)));
    out.push((top.cell.clone(), top.schematic.to_spice(GENERATOR)));
    for t in devices::test_cells(kit, thin, crate::ficc::FG_SIZE)? {
        let spice = t.schematic.to_spice(GENERATOR);
        out.push((t.cell, spice));
    }
    Ok((out, bitlines))
}

/// Writes the asked-for views of one cell into `dir`.
pub fn write(kit: &Kit, dir: &Path, cell: &Cell, spice: &str, views: &[View]) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {}", dir.display(), e))?;
    if views.contains(&View::Gds) {
        cell.write_gds(kit, &dir.join(format!("{}.gds", cell.name)))?;
    }
    if views.contains(&View::Lef) {
        crate::layout::lef::write_lef(cell, &dir.join(format!("{}.lef", cell.name)))?;
    }
    if views.contains(&View::Spice) {
        std::fs::write(dir.join(format!("{}.spice", cell.name)), spice)
            .map_err(|e| format!("cannot write {}.spice: {}", cell.name, e))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SENSE: &str = "[sense]\ninput_w_um = 0.55\ninput_l_um = 0.5\n";

    #[test]
    fn design_values() {
        let text = format!(
            "[ficc]\nc_target_ff = 25.0\n{}[leakage]\ntotal_na = 1.0\n[[leakage.device]]\nrole = \"read gate\"\nl_um = 0.5\n",
            SENSE
        );
        let d = read_design(&text).unwrap();
        assert_eq!(d, Design { c_target_ff: 25.0, thin_l_um: 0.5, sense_w_um: 0.55, sense_l_um: 0.5 });
        assert!(read_design("[ficc]\n").is_err());
        assert!(read_design(&text.replace("read gate", "other")).is_err());
        assert!(read_design(&text.replace("input_w_um", "width")).is_err());
        assert!(read_design(&text.replace("[sense]", "[sensing]")).is_err());
        assert!(read_design(&text.replace("input_l_um = 0.5", "input_l_um = \"0.5\"")).is_err());
        assert!(read_design("garbage [").is_err());
    }

    #[test]
    fn sense_pair_just_inside_and_just_past() {
        let text = |w: &str, l: &str| {
            format!(
                "[ficc]\nc_target_ff = 26.55\n[sense]\ninput_w_um = {}\ninput_l_um = {}\n[leakage]\n[[leakage.device]]\nrole = \"read gate\"\nl_um = 0.5\n",
                w, l
            )
        };
        for (w, l) in [("0.42", "0.5"), ("0.55", "0.5"), ("1.0", "0.5"), ("2", "0.5")] {
            let d = read_design(&text(w, l)).unwrap();
            assert_eq!(d.sense_w_um, w.parse::<f64>().unwrap());
        }
        for (w, l) in [("0.56", "0.5"), ("0.54", "0.5"), ("0.55", "0.51"), ("0.55", "0.15"), ("nan", "0.5"), ("-0.55", "0.5"), ("0.55", "inf")] {
            assert!(read_design(&text(w, l)).is_err(), "{} {}", w, l);
        }
    }

    #[test]
    fn sensed_width_reaches_the_schematic() {
        let sizes = read::sense_sizes(0.55, 0.5);
        let spice = slice::sense_schematic(&sizes).to_spice("test");
        assert!(spice.contains("XMIA SX RBL ST VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5"), "{}", spice);
        assert!(spice.contains("XMIB SY RBL_B ST VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5"), "{}", spice);
    }

    #[test]
    fn values_out_of_range() {
        let text = |c: &str, l: &str| {
            format!(
                "[ficc]\nc_target_ff = {}\n{}[leakage]\n[[leakage.device]]\nrole = \"read gate\"\nl_um = {}\n",
                c, SENSE, l
            )
        };
        assert!(read_design(&text("26.55", "0.5")).is_ok());
        assert!(read_design(&text("26.55", "1.0")).is_ok());
        for (c, l) in [("nan", "0.5"), ("inf", "0.5"), ("-26.55", "0.5"), ("1e6", "0.5"), ("26.55", "1e9"), ("26.55", "1e4"), ("26.55", "-0.5"), ("26.55", "0.15"), ("26.55", "0.51")] {
            assert!(read_design(&text(c, l)).is_err(), "{} {}", c, l);
        }
        let facts = Facts::sky130a().unwrap();
        let (least, largest) = size::ficc_target_range(&facts, FG_AREA_UM2).unwrap();
        for (c, ok) in [(least, true), (least * 0.999, false), (largest, true), (largest * 1.001, false)] {
            let d = Design { c_target_ff: c, thin_l_um: 0.5, sense_w_um: 0.55, sense_l_um: 0.5 };
            assert_eq!(d.check(&facts).is_ok(), ok, "{}", c);
        }
    }

    #[test]
    fn restore_delay() {
        let text = |delay: &str| format!("[delay]\n{} = {}\n", DELAY_KEY, delay);
        assert_eq!(read_restore_delay(&text("6.25")).unwrap(), 6.25);
        assert_eq!(read_restore_delay(&text("1e-3")).unwrap(), 1e-3);
        for bad in ["0.0", "-6.25", "nan", "inf", "\"6.25\""] {
            assert!(read_restore_delay(&text(bad)).is_err(), "{}", bad);
        }
        assert!(read_restore_delay("[delay]\nt_other_ns = 6.25\n").is_err());
        assert!(read_restore_delay("[offset]\nt_restore_ns = 6.25\n").is_err());
        assert!(read_restore_delay("[delay\n").is_err());
    }

    #[test]
    fn offset_sigma() {
        let text = |sigma: &str| format!("[request]\ndvth = 0.1\n[offset]\n{} = {}\n", OFFSET_SIGMA_KEY, sigma);
        assert_eq!(read_offset_sigma(&text("14.755")).unwrap(), 14.755);
        assert_eq!(read_offset_sigma(&text("99.99")).unwrap(), 99.99);
        for bad in ["100.0", "100.01", "0.0", "-14.755", "nan", "inf", "\"14.755\""] {
            assert!(read_offset_sigma(&text(bad)).is_err(), "{}", bad);
        }
        assert!(read_offset_sigma("[request]\ndvth = 0.1\n[offset]\nsigma_other_mv = 14.755\n").is_err());
        assert!(read_offset_sigma(&format!("[offset]\n{} = 14.755\n", OFFSET_SIGMA_KEY)).is_err());
        assert!(read_offset_sigma("[offset\n").is_err());
    }
}
