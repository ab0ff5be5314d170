// ------------------------------------------------------------------------------
// views/datasheet.rs : register datasheet from a sign-off run
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::cells::register;
use crate::ficc::GENERATOR;
use crate::size::VSTORE;

use super::verilog::Model;

/// Waveforms that benches/restore.sp writes into each run folder.
pub const WAVE_FILE: &str = "restore_wave.txt";

/// Output of `python3 scripts/antenna.py DIR/nvreg8.gds`, saved by make.
pub const ANTENNA_FILE: &str = "antenna.txt";

/// Corner of the restore sequence, its events and the waveform plot.
pub const TYPICAL: &str = "tt";

/// Row of the margin plot and of its limit line.
const MARGIN_ROW: &str = "restore_margin";
const TIME_ROW: &str = "restore_time";

/// Gate oxide of nfet_g5v0d10v5, toxe of every bin of the device in
/// sky130A/libs.tech/combined/continuous/models_fet.spice.
const FG_OXIDE_NM: f64 = 11.6;

/// Waveform vectors as wrdata names them, with their signal names.
const WAVES: [(&str, &str); 9] = [
    ("v(re)", "RE"),
    ("v(xdut.pre_b)", "PRE_B"),
    ("v(xdut.re_l)", "RE_L"),
    ("v(xdut.sae)", "SAE"),
    ("v(xdut.cap)", "CAP"),
    ("v(cg)", "CG"),
    ("v(xdut.rbl0)", "RBL0"),
    ("v(xdut.rbl_b0)", "RBL_B0"),
    ("v(q0)", "Q0"),
];

/// Lanes of the waveform plot, by signal; the bitlines share one.
const LANES: [&[&str]; 8] = [&["RE"], &["PRE_B"], &["RE_L"], &["SAE"], &["CAP"], &["CG"], &["RBL0", "RBL_B0"], &["Q0"]];

/// Layers of every FG net in the antenna report, in process order.
const ANTENNA_LAYERS: [&str; 9] = ["poly", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3"];

/// The datasheet and its two plots, in the order they are written.
pub fn file_names(name: &str) -> [String; 3] {
    [format!("{}_datasheet.rst", name), format!("{}_margin.svg", name), format!("{}_restore.svg", name)]
}

// ------------------------------------------------------------------------------
// Run record
// ------------------------------------------------------------------------------

/// The verdict line of report.json, with the restore_margin limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub version: String,
    pub name: String,
    pub verdict: String,
    pub release: bool,
    pub not_run: Vec<String>,
    pub margin_limit: f64,
    pub inputs: Vec<(String, String)>,
}

pub fn parse_report(text: &str) -> Result<Report, String> {
    let value: serde_json::Value = serde_json::from_str(text).map_err(|e| format!("report.json: {}", e))?;
    let string = |key: &str| -> Result<String, String> {
        value.get(key).and_then(|v| v.as_str()).map(str::to_string).ok_or_else(|| format!("report.json: no {}", key))
    };
    let verdict = string("verdict")?;
    if !["PASS", "OPEN", "PARTIAL", "FAIL"].contains(&verdict.as_str()) {
        return Err(format!("report.json: verdict '{}' is none of PASS, OPEN, PARTIAL and FAIL", verdict));
    }
    let release = value.get("release").and_then(|v| v.as_bool()).ok_or("report.json: no release")?;
    let not_run = value
        .get("not_run")
        .and_then(|v| v.as_array())
        .ok_or("report.json: no not_run")?
        .iter()
        .map(|v| v.as_str().map(str::to_string).ok_or("report.json: not_run holds a non-string"))
        .collect::<Result<Vec<_>, _>>()?;
    let items = value
        .pointer("/checks/spec/items")
        .and_then(|v| v.as_array())
        .ok_or("report.json: no checks.spec.items")?;
    let margin = items
        .iter()
        .find(|item| item.get("name").and_then(|n| n.as_str()) == Some(MARGIN_ROW))
        .and_then(|item| item.get("text"))
        .and_then(|t| t.as_str())
        .ok_or_else(|| format!("report.json: no spec item {}", MARGIN_ROW))?;
    let margin_limit = least_limit(margin).ok_or_else(|| {
        format!("report.json: spec item {} gives no limit '(at least N)': {}", MARGIN_ROW, margin)
    })?;
    let inputs = match value.get("inputs") {
        None => Vec::new(),
        Some(map) => map
            .as_object()
            .ok_or("report.json: inputs is not a table")?
            .iter()
            .map(|(path, hash)| {
                hash.as_str().map(|h| (path.clone(), h.to_string())).ok_or("report.json: an input's hash is not a string")
            })
            .collect::<Result<Vec<_>, _>>()?,
    };
    Ok(Report { version: string("version")?, name: string("name")?, verdict, release, not_run, margin_limit, inputs })
}

/// N of "(at least N" in a spec item's text.
fn least_limit(text: &str) -> Option<f64> {
    let rest = &text[text.find("(at least ")? + "(at least ".len()..];
    let end = rest.find(|c: char| c == ')' || c == ',')?;
    rest[..end].trim().parse::<f64>().ok().filter(|v| v.is_finite())
}

/// The commit of this tree, if the run was made from it: every input that the
/// run hashed is here unchanged, tracked by git or built under build/, and no
/// tracked file differs from HEAD. Otherwise the reason it is not known.
fn run_commit(inputs: &[(String, String)]) -> Result<String, String> {
    let git = |args: &[&str]| -> Option<String> {
        let out = Command::new("git").args(args).output().ok()?;
        out.status.success().then(|| String::from_utf8_lossy(&out.stdout).to_string())
    };
    let head = git(&["rev-parse", "--short=7", "HEAD"]).ok_or("this folder is not a git checkout")?;
    if inputs.is_empty() {
        return Err("the run lists no inputs".into());
    }
    let total = inputs.len();
    let missing = inputs.iter().filter(|(path, _)| !Path::new(path).is_file()).count();
    if missing > 0 {
        return Err(format!("{} of the run's {} inputs are not here", missing, total));
    }
    let out = Command::new("sha256sum")
        .arg("--")
        .args(inputs.iter().map(|(path, _)| path))
        .output()
        .map_err(|e| format!("sha256sum: {}", e))?;
    if !out.status.success() {
        return Err("sha256sum failed on the run's inputs".into());
    }
    let sums: BTreeMap<String, String> = String::from_utf8_lossy(&out.stdout)
        .lines()
        .filter_map(|line| line.split_once("  ").map(|(hash, path)| (path.to_string(), hash.to_string())))
        .collect();
    let differ = inputs.iter().filter(|(path, hash)| sums.get(path) != Some(hash)).count();
    if differ > 0 {
        return Err(format!("{} of the run's {} inputs differ from this tree", differ, total));
    }
    let mut listing = vec!["ls-files", "--"];
    listing.extend(inputs.iter().map(|(path, _)| path.as_str()));
    let tracked: BTreeSet<String> = git(&listing).ok_or("git ls-files failed")?.lines().map(str::to_string).collect();
    let loose = inputs.iter().filter(|(path, _)| !tracked.contains(path) && !path.starts_with("build/")).count();
    if loose > 0 {
        return Err(format!("{} of the run's inputs are not in git", loose));
    }
    let status = git(&["status", "--porcelain", "--untracked-files=no"]).ok_or("git status failed")?;
    if !status.trim().is_empty() {
        return Err("the tree holds uncommitted changes".into());
    }
    Ok(head.trim().to_string())
}

/// How the datasheet names its run, in its first line and every caption.
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub folder: String,
    pub report: Report,
    pub commit: Result<String, String>,
}

impl Run {
    pub fn label(&self) -> String {
        let r = &self.report;
        let commit = match &self.commit {
            Ok(hash) => format!("commit {}", hash),
            Err(reason) => format!("commit not known ({})", reason),
        };
        format!("signoff {} run of {} in {}, verdict {}, {}", r.version, r.name, self.folder, r.verdict, commit)
    }
}

// ------------------------------------------------------------------------------
// Specification table
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub header: Vec<String>,
    pub rows: Vec<Vec<String>>,
}

/// Cells of one markdown table line, split at the pipes that are not escaped.
fn markdown_cells(line: &str) -> Option<Vec<String>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    let mut cells = vec![String::new()];
    let mut chars = inner.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '\\' if chars.peek() == Some(&'|') => {
                cells.last_mut().unwrap().push('|');
                chars.next();
            }
            '|' => cells.push(String::new()),
            _ => cells.last_mut().unwrap().push(c),
        }
    }
    Some(cells.into_iter().map(|c| c.trim().to_string()).collect())
}

pub fn parse_table(text: &str) -> Result<Table, String> {
    let lines: Vec<(usize, &str)> = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty()).collect();
    let garbled = |number: usize, why: &str| format!("table.md line {}: {}", number + 1, why);
    let (first, header) = lines.first().ok_or("table.md: empty")?;
    let header = markdown_cells(header).ok_or_else(|| garbled(*first, "not a table row"))?;
    let (second, rule) = lines.get(1).ok_or("table.md: no rule under the header")?;
    let rule = markdown_cells(rule).ok_or_else(|| garbled(*second, "not a table rule"))?;
    let dashes = |cell: &String| {
        let core = cell.trim_matches(':');
        !core.is_empty() && core.chars().all(|c| c == '-')
    };
    if rule.len() != header.len() || !rule.iter().all(dashes) {
        return Err(garbled(*second, "not a rule of the header's columns"));
    }
    if header.iter().any(|h| h.is_empty()) {
        return Err(garbled(*first, "a column has no name"));
    }
    let mut rows = Vec::new();
    for (number, line) in &lines[2..] {
        let cells = markdown_cells(line).ok_or_else(|| garbled(*number, "not a table row"))?;
        if cells.len() != header.len() {
            return Err(garbled(*number, &format!("{} cells against {} columns", cells.len(), header.len())));
        }
        rows.push(cells);
    }
    if rows.is_empty() {
        return Err("table.md: no rows".into());
    }
    Ok(Table { header, rows })
}

/// Text of one list-table cell, with the characters of inline markup escaped.
/// An underscore is markup only at the end of a word (a reference).
fn rst_text(text: &str) -> String {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::new();
    for (index, c) in chars.iter().enumerate() {
        let word_end = chars.get(index + 1).is_none_or(|next| !next.is_alphanumeric());
        if matches!(c, '\\' | '*' | '`' | '|') || (*c == '_' && word_end) {
            out.push('\\');
        }
        out.push(*c);
    }
    out
}

pub fn list_table(table: &Table) -> String {
    let mut out = String::from(".. list-table::\n   :header-rows: 1\n\n");
    for row in std::iter::once(&table.header).chain(table.rows.iter()) {
        for (index, cell) in row.iter().enumerate() {
            let mark = if index == 0 { "   * -" } else { "     -" };
            if cell.is_empty() {
                out.push_str(mark);
            } else {
                let _ = write!(out, "{} {}", mark, rst_text(cell));
            }
            out.push('\n');
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Figures per corner
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
}

/// Fields of one CSV line, with quoted fields that may hold commas.
fn csv_fields(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match (c, quoted) {
            ('"', true) if chars.peek() == Some(&'"') => {
                fields.last_mut().unwrap().push('"');
                chars.next();
            }
            ('"', true) => quoted = false,
            ('"', false) if fields.last().unwrap().is_empty() => quoted = true,
            (',', false) => fields.push(String::new()),
            _ => fields.last_mut().unwrap().push(c),
        }
    }
    (!quoted).then_some(fields)
}

pub fn parse_values(text: &str) -> Result<Vec<Value>, String> {
    let mut lines = text.lines().enumerate();
    let header = lines.next().map(|(_, l)| l.trim_end()).ok_or("values.csv: empty")?;
    if header != "row,where,value,unit,netlist" {
        return Err(format!("values.csv line 1: '{}' is not the header row,where,value,unit,netlist", header));
    }
    let mut out = Vec::new();
    for (number, line) in lines {
        let line = line.trim_end();
        if line.is_empty() {
            continue;
        }
        let garbled = |why: &str| format!("values.csv line {}: {}: {}", number + 1, why, line);
        let fields = csv_fields(line).ok_or_else(|| garbled("unclosed quote"))?;
        if fields.len() != 5 {
            return Err(garbled(&format!("{} fields, not 5", fields.len())));
        }
        let value: f64 = fields[2].parse().map_err(|_| garbled("the value is not a number"))?;
        if !value.is_finite() || fields[0].is_empty() || fields[1].is_empty() {
            return Err(garbled("no row, no place or a value that is not finite"));
        }
        out.push(Value { row: fields[0].clone(), place: fields[1].clone(), value, unit: fields[3].clone() });
    }
    Ok(out)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub margin_mv: f64,
    pub restore_ns: f64,
}

/// The margin and restore time of every corner, in the order of the margins.
pub fn corners(values: &[Value]) -> Result<Vec<Corner>, String> {
    let of = |row: &str, unit: &str| -> Result<Vec<(String, f64)>, String> {
        let mut list: Vec<(String, f64)> = Vec::new();
        for v in values.iter().filter(|v| v.row == row) {
            if v.unit != unit {
                return Err(format!("values.csv: {} at {} is in '{}', not {}", row, v.place, v.unit, unit));
            }
            if list.iter().any(|(place, _)| *place == v.place) {
                return Err(format!("values.csv: {} at {} is listed twice", row, v.place));
            }
            list.push((v.place.clone(), v.value));
        }
        if list.is_empty() {
            return Err(format!("values.csv: no {} rows", row));
        }
        Ok(list)
    };
    let margins = of(MARGIN_ROW, "mV")?;
    let times = of(TIME_ROW, "ns")?;
    if times.len() != margins.len() {
        return Err(format!("values.csv: {} corners of {} against {} of {}", margins.len(), MARGIN_ROW, times.len(), TIME_ROW));
    }
    margins
        .into_iter()
        .map(|(name, margin_mv)| {
            let restore_ns = times
                .iter()
                .find(|(place, _)| *place == name)
                .map(|(_, t)| *t)
                .ok_or_else(|| format!("values.csv: {} at {} has no {}", MARGIN_ROW, name, TIME_ROW))?;
            Ok(Corner { name, margin_mv, restore_ns })
        })
        .collect()
}

/// Index of the least margin, the first of equals.
pub fn worst(corners: &[Corner]) -> Option<usize> {
    (0..corners.len()).reduce(|best, i| if corners[i].margin_mv < corners[best].margin_mv { i } else { best })
}

// ------------------------------------------------------------------------------
// Deck parameters and printed figures
// ------------------------------------------------------------------------------

/// The .param lines of a deck, each of one name, evaluated when asked for.
#[derive(Clone, Debug, Default)]
pub struct Params {
    raw: BTreeMap<String, String>,
}

impl Params {
    pub fn parse(text: &str) -> Params {
        let mut raw = BTreeMap::new();
        for line in text.lines() {
            let line = line.trim();
            let Some(rest) = line.get(..7).filter(|head| head.eq_ignore_ascii_case(".param ")).map(|_| &line[7..]) else {
                continue;
            };
            let Some((name, value)) = rest.split_once('=') else { continue };
            if value.contains('=') {
                continue;
            }
            raw.insert(name.trim().to_ascii_lowercase(), value.trim().to_string());
        }
        Params { raw }
    }

    pub fn value(&self, name: &str) -> Result<f64, String> {
        self.evaluate(&name.to_ascii_lowercase(), 0)
    }

    fn evaluate(&self, name: &str, depth: usize) -> Result<f64, String> {
        if depth > 32 {
            return Err(format!("parameter {} refers to itself", name));
        }
        let text = self.raw.get(name).ok_or_else(|| format!("no parameter {}", name))?;
        let body = text.trim();
        let body = body
            .strip_prefix('{')
            .and_then(|b| b.strip_suffix('}'))
            .or_else(|| body.strip_prefix('\'').and_then(|b| b.strip_suffix('\'')))
            .unwrap_or(body);
        let mut parser = Expression { text: body.as_bytes(), at: 0, params: self, depth };
        let value = parser.sum().map_err(|e| format!("parameter {} = {}: {}", name, text, e))?;
        parser.skip();
        if parser.at != parser.text.len() || !value.is_finite() {
            return Err(format!("parameter {} = {} is not a number", name, text));
        }
        Ok(value)
    }
}

/// Sums, products, signs and parentheses of numbers with SPICE scale
/// suffixes and of other parameters.
struct Expression<'a> {
    text: &'a [u8],
    at: usize,
    params: &'a Params,
    depth: usize,
}

impl Expression<'_> {
    fn skip(&mut self) {
        while self.text.get(self.at).is_some_and(|c| c.is_ascii_whitespace()) {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip();
        self.text.get(self.at).copied()
    }

    fn sum(&mut self) -> Result<f64, String> {
        let mut value = self.product()?;
        while let Some(op @ (b'+' | b'-')) = self.peek() {
            self.at += 1;
            let right = self.product()?;
            value = if op == b'+' { value + right } else { value - right };
        }
        Ok(value)
    }

    fn product(&mut self) -> Result<f64, String> {
        let mut value = self.factor()?;
        while let Some(op @ (b'*' | b'/')) = self.peek() {
            self.at += 1;
            let right = self.factor()?;
            value = if op == b'*' { value * right } else { value / right };
        }
        Ok(value)
    }

    fn factor(&mut self) -> Result<f64, String> {
        match self.peek() {
            Some(b'-') => {
                self.at += 1;
                Ok(-self.factor()?)
            }
            Some(b'+') => {
                self.at += 1;
                self.factor()
            }
            Some(b'(') => {
                self.at += 1;
                let value = self.sum()?;
                if self.peek() != Some(b')') {
                    return Err("unclosed parenthesis".into());
                }
                self.at += 1;
                Ok(value)
            }
            Some(c) if c.is_ascii_digit() || c == b'.' => self.number(),
            Some(c) if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.at;
                while self.text.get(self.at).is_some_and(|c| c.is_ascii_alphanumeric() || *c == b'_') {
                    self.at += 1;
                }
                let name = String::from_utf8_lossy(&self.text[start..self.at]).to_ascii_lowercase();
                self.params.evaluate(&name, self.depth + 1)
            }
            _ => Err("expected a number or a name".into()),
        }
    }

    fn number(&mut self) -> Result<f64, String> {
        let start = self.at;
        let digits = |e: &mut Self| {
            while e.text.get(e.at).is_some_and(|c| c.is_ascii_digit()) {
                e.at += 1;
            }
        };
        digits(self);
        if self.text.get(self.at) == Some(&b'.') {
            self.at += 1;
            digits(self);
        }
        if matches!(self.text.get(self.at), Some(b'e' | b'E'))
            && self.text.get(self.at + 1).is_some_and(|c| c.is_ascii_digit() || *c == b'-' || *c == b'+')
        {
            self.at += 2;
            digits(self);
        }
        let mantissa: f64 = String::from_utf8_lossy(&self.text[start..self.at]).parse().map_err(|_| "bad number".to_string())?;
        let letters = self.at;
        while self.text.get(self.at).is_some_and(|c| c.is_ascii_alphabetic()) {
            self.at += 1;
        }
        let suffix = String::from_utf8_lossy(&self.text[letters..self.at]).to_ascii_lowercase();
        let scale = if suffix.starts_with("meg") {
            1e6
        } else {
            match suffix.chars().next() {
                None => 1.0,
                Some('t') => 1e12,
                Some('g') => 1e9,
                Some('k') => 1e3,
                Some('m') => 1e-3,
                Some('u') => 1e-6,
                Some('n') => 1e-9,
                Some('p') => 1e-12,
                Some('f') => 1e-15,
                Some('a') => 1e-18,
                Some(_) => return Err(format!("unknown scale '{}'", suffix)),
            }
        };
        Ok(mantissa * scale)
    }
}

/// The value of a figure that a deck echoes as "name = number", which must
/// appear exactly once.
fn printed(log: &str, name: &str) -> Result<f64, String> {
    let found: Vec<&str> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix(name)?.trim_start().strip_prefix('='))
        .map(str::trim)
        .collect();
    match found.as_slice() {
        [one] => one.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| format!("{} = {} is not a number", name, one)),
        [] => Err(format!("no {}", name)),
        _ => Err(format!("{} is printed {} times", name, found.len())),
    }
}

/// Restore sequence of benches/restore.sp, in ns, and CG's read level in V.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequence {
    pub t_set: f64,
    pub set_len: f64,
    pub t_cg: f64,
    pub cg_edge: f64,
    pub vcg: f64,
    pub t_re: f64,
    pub re_len: f64,
    pub t_edge: f64,
}

pub fn restore_sequence(params: &Params) -> Result<Sequence, String> {
    let ns = |name: &str| params.value(name).map(|v| v * 1e9);
    Ok(Sequence {
        t_set: ns("t_set")?,
        set_len: ns("set_len")?,
        t_cg: ns("t_cg")?,
        cg_edge: ns("cg_edge")?,
        vcg: params.value("vcg")?,
        t_re: ns("t_re")?,
        re_len: ns("re_len")?,
        t_edge: ns("t_edge")?,
    })
}

/// Events of the restore of the pattern (order 1) at tt, in ns after RE
/// crosses half the supply, and the least and greatest coupling ratio of
/// the register's cells.
#[derive(Clone, Debug, PartialEq)]
pub struct Events {
    pub sae: f64,
    pub read_to_sae: f64,
    pub cap: f64,
    pub alpha_least: f64,
    pub alpha_most: f64,
}

pub fn restore_events(log: &str) -> Result<Events, String> {
    Ok(Events {
        sae: printed(log, "t_sae_ns_1")?,
        read_to_sae: printed(log, "t_sae_read_ns_1")?,
        cap: printed(log, "t_cap_ns_1")?,
        alpha_least: printed(log, "alpha_least")?,
        alpha_most: printed(log, "alpha_most")?,
    })
}

/// Erase and program pulses of benches/pattern.sp, each in ns after its
/// first input rises, with the program level of CG in V.
#[derive(Clone, Debug, PartialEq)]
pub struct Store {
    pub sl_rise: f64,
    pub sl_edge: f64,
    pub sl_fall: f64,
    pub erase_fall: f64,
    pub cg_rise: f64,
    pub cg_ramp: f64,
    pub cg_fall: f64,
    pub we_fall: f64,
    pub vstore: f64,
    pub t_edge: f64,
}

pub fn store_pulses(params: &Params) -> Result<Store, String> {
    let ns = |name: &str| params.value(name).map(|v| v * 1e9);
    let (t_erase, t_store) = (ns("t_erase")?, ns("t_store")?);
    Ok(Store {
        sl_rise: ns("t_sl")? - t_erase,
        sl_edge: ns("sl_edge")?,
        sl_fall: ns("t_sl_off")? - t_erase,
        erase_fall: ns("t_erase_off")? - t_erase,
        cg_rise: ns("t_ramp")? - t_store,
        cg_ramp: ns("ramp")?,
        cg_fall: ns("t_top_off")? - t_store,
        we_fall: ns("t_we_off")? - t_store,
        vstore: params.value("vstore")?,
        t_edge: ns("t_edge")?,
    })
}

// ------------------------------------------------------------------------------
// Waveforms
// ------------------------------------------------------------------------------

/// Time in ns and each signal of WAVES in V.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub time_ns: Vec<f64>,
    pub signals: BTreeMap<String, Vec<f64>>,
}

pub fn parse_wave(text: &str) -> Result<Wave, String> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let (_, header) = lines.next().ok_or_else(|| format!("{}: empty", WAVE_FILE))?;
    let names: Vec<String> = header.split_whitespace().map(|n| n.to_ascii_lowercase()).collect();
    if names.first().map(String::as_str) != Some("time") {
        return Err(format!("{} line 1: no time column", WAVE_FILE));
    }
    let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for (number, line) in lines {
        let fields: Vec<f64> = line
            .split_whitespace()
            .map(|f| f.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<_>>>()
            .ok_or_else(|| format!("{} line {}: not a row of numbers", WAVE_FILE, number + 1))?;
        if fields.len() != names.len() {
            return Err(format!("{} line {}: {} columns against {}", WAVE_FILE, number + 1, fields.len(), names.len()));
        }
        if columns[0].last().is_some_and(|last| fields[0] < *last) {
            return Err(format!("{} line {}: time runs backwards", WAVE_FILE, number + 1));
        }
        for (column, value) in columns.iter_mut().zip(fields) {
            column.push(value);
        }
    }
    if columns[0].len() < 10 {
        return Err(format!("{}: {} rows, too few for a waveform", WAVE_FILE, columns[0].len()));
    }
    let mut signals = BTreeMap::new();
    for (vector, signal) in WAVES {
        let index = names
            .iter()
            .position(|n| n == vector)
            .ok_or_else(|| format!("{}: no column {}", WAVE_FILE, vector))?;
        signals.insert(signal.to_string(), columns[index].clone());
    }
    Ok(Wave { time_ns: columns[0].iter().map(|t| t * 1e9).collect(), signals })
}

// ------------------------------------------------------------------------------
// Antenna ratios
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Ratio {
    pub net: String,
    pub layer: String,
    pub area: String,
    pub metal_um2: f64,
    pub gate_um2: f64,
    pub ratio: f64,
    pub limit: f64,
    pub over: bool,
}

/// The FG nets of the register: both cells of every slice and of the replica.
fn fg_nets(bits: usize) -> BTreeSet<String> {
    let mut nets: BTreeSet<String> = (0..bits).flat_map(|i| [format!("FGA{}", i), format!("FGB{}", i)]).collect();
    nets.insert("FGAR".into());
    nets.insert("FGBR".into());
    nets
}

pub fn parse_antenna(text: &str, cell: &str, bits: usize) -> Result<Vec<Ratio>, String> {
    let lines: Vec<&str> = text.lines().filter(|l| !l.trim().is_empty()).collect();
    let head = lines.first().ok_or_else(|| format!("{}: empty", ANTENNA_FILE))?;
    if !head.starts_with("antenna: ") || !head.contains(&format!(", cell {},", cell)) {
        return Err(format!("{} line 1: not the antenna report of cell {}", ANTENNA_FILE, cell));
    }
    if lines.get(1).map(|l| l.split_whitespace().next()) != Some(Some("net")) {
        return Err(format!("{} line 2: no column header", ANTENNA_FILE));
    }
    let last = lines.last().unwrap();
    let summary = last
        .strip_prefix("antenna: ")
        .and_then(|s| s.split_once(" floating gates ("))
        .and_then(|(count, rest)| Some((count.parse::<usize>().ok()?, rest.split_once("), ")?)))
        .and_then(|(count, (_, tail))| Some((count, tail.strip_suffix(" ratios over their limit")?.parse::<usize>().ok()?)));
    let (count, over) = summary.ok_or_else(|| format!("{}: no summary line, the report is cut short", ANTENNA_FILE))?;

    let mut ratios = Vec::new();
    for line in &lines[2..lines.len() - 1] {
        let f: Vec<&str> = line.split_whitespace().collect();
        let number = |i: usize| f.get(i).and_then(|t| t.parse::<f64>().ok()).filter(|v| v.is_finite());
        let parsed = (f.len() == 8).then_some(()).and_then(|_| {
            Some(Ratio {
                net: f[0].to_string(),
                layer: f[1].to_string(),
                area: f[2].to_string(),
                metal_um2: number(3)?,
                gate_um2: number(4)?,
                ratio: number(5)?,
                limit: number(6)?,
                over: match f[7] {
                    "ok" => false,
                    "OVER" => true,
                    _ => return None,
                },
            })
        });
        ratios.push(parsed.ok_or_else(|| format!("{}: unparsed line '{}'", ANTENNA_FILE, line))?);
    }

    let nets: BTreeSet<String> = ratios.iter().map(|r| r.net.clone()).collect();
    let expected = fg_nets(bits);
    if nets != expected || count != expected.len() {
        return Err(format!(
            "{}: {} floating gates reported, the register has {} ({})",
            ANTENNA_FILE,
            count.max(nets.len()),
            expected.len(),
            expected.iter().cloned().collect::<Vec<_>>().join(", ")
        ));
    }
    for net in &nets {
        let layers: Vec<&str> = ratios.iter().filter(|r| &r.net == net).map(|r| r.layer.as_str()).collect();
        if layers != ANTENNA_LAYERS {
            return Err(format!("{}: {} lists the layers {}, not {}", ANTENNA_FILE, net, layers.join(" "), ANTENNA_LAYERS.join(" ")));
        }
    }
    if ratios.iter().filter(|r| r.over).count() != over {
        return Err(format!("{}: the summary counts {} ratios over their limit, the lines another number", ANTENNA_FILE, over));
    }
    Ok(ratios)
}

/// The greatest ratio of each layer over every FG, the first of equals, with
/// the least ratio of that layer.
pub fn antenna_worst(ratios: &[Ratio]) -> Vec<(Ratio, f64)> {
    ANTENNA_LAYERS
        .iter()
        .filter_map(|layer| {
            let on: Vec<&Ratio> = ratios.iter().filter(|r| r.layer == *layer).collect();
            let worst = on.iter().copied().reduce(|a, b| if b.ratio > a.ratio { b } else { a })?;
            let least = on.iter().map(|r| r.ratio).fold(f64::INFINITY, f64::min);
            Some((worst.clone(), least))
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Inputs of one datasheet
// ------------------------------------------------------------------------------

/// Everything the datasheet takes from the run and from DIR, read and checked
/// before anything is written.
#[derive(Clone, Debug)]
pub struct Sheet {
    pub run: Run,
    pub table: Table,
    pub corners: Vec<Corner>,
    pub sequence: Sequence,
    pub events: Events,
    pub wave: Wave,
    pub store: Option<Store>,
    pub antenna: Vec<Ratio>,
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))
}

impl Sheet {
    /// Reads the run folder of `signoff run` and DIR's antenna report.
    pub fn read(run_dir: &Path, dir: &Path, cell: &str, bits: usize) -> Result<Sheet, String> {
        if !run_dir.is_dir() {
            return Err(format!("{}: no such run folder", run_dir.display()));
        }
        let report = parse_report(&read(&run_dir.join("report.json"))?).map_err(|e| format!("{}: {}", run_dir.display(), e))?;
        if report.name != cell {
            return Err(format!("{}: the run is of {}, not {}", run_dir.join("report.json").display(), report.name, cell));
        }
        let spec = run_dir.join("spec");
        let in_spec = |e: String| format!("{}: {}", spec.display(), e);
        let table = parse_table(&read(&spec.join("table.md"))?).map_err(in_spec)?;
        let corners = parse_values(&read(&spec.join("values.csv"))?).and_then(|v| corners(&v)).map_err(in_spec)?;

        let typical = spec.join("restore").join(TYPICAL);
        let deck = typical.join("run.sp");
        let sequence = restore_sequence(&Params::parse(&read(&deck)?)).map_err(|e| format!("{}: {}", deck.display(), e))?;
        let log = typical.join("run.log");
        let events = restore_events(&read(&log)?).map_err(|e| format!("{}: {}", log.display(), e))?;
        let wave_path = typical.join(WAVE_FILE);
        let wave = parse_wave(&read(&wave_path)?).map_err(|e| format!("{}: {}", wave_path.display(), e))?;

        let pattern = spec.join("pattern");
        let store = if pattern.exists() {
            let deck = pattern.join(TYPICAL).join("run.sp");
            Some(store_pulses(&Params::parse(&read(&deck)?)).map_err(|e| format!("{}: {}", deck.display(), e))?)
        } else {
            None
        };

        let antenna_path = dir.join(ANTENNA_FILE);
        let gds = dir.join(format!("{}.gds", cell));
        let modified = |path: &Path| std::fs::metadata(path).and_then(|m| m.modified()).map_err(|e| format!("{}: {}", path.display(), e));
        let antenna_text = read(&antenna_path)?;
        if modified(&antenna_path)? < modified(&gds)? {
            return Err(format!("{} is older than {}: run make own-checks", antenna_path.display(), gds.display()));
        }
        let antenna = parse_antenna(&antenna_text, cell, bits).map_err(|e| format!("{}: {}", dir.display(), e))?;

        let run = Run { folder: run_dir.display().to_string(), commit: run_commit(&report.inputs), report };
        Ok(Sheet { run, table, corners, sequence, events, wave, store, antenna })
    }

    /// The datasheet and its plots, by file name.
    pub fn files(&self, model: &Model, area: &[(String, f64, f64)]) -> Result<Vec<(String, String)>, String> {
        let [rst, margin, restore] = file_names(&model.name);
        Ok(vec![
            (rst.clone(), self.text(&rst, &margin, &restore, model, area)?),
            (margin, margin_svg(&self.corners, self.run.report.margin_limit, &self.run.label())?),
            (restore, restore_svg(&self.wave, &self.run.label())),
        ])
    }

    /// Writes every file into `dir` and returns their names.
    pub fn write(dir: &Path, files: &[(String, String)]) -> Result<Vec<String>, String> {
        for (name, text) in files {
            std::fs::write(dir.join(name), text).map_err(|e| format!("cannot write {}: {}", name, e))?;
        }
        Ok(files.iter().map(|(name, _)| name.clone()).collect())
    }
}

// ------------------------------------------------------------------------------
// Datasheet text
// ------------------------------------------------------------------------------

fn heading(out: &mut String, number: usize, title: &str) {
    let line = format!("{} {}", number, title);
    let _ = write!(out, "{}\n{}\n\n", line, "=".repeat(line.chars().count()));
}

fn table(out: &mut String, header: &[&str], rows: &[Vec<String>]) {
    let table = Table { header: header.iter().map(|h| h.to_string()).collect(), rows: rows.to_vec() };
    out.push_str(&list_table(&table));
    out.push('\n');
}

/// Direction and meaning of each port group of the register.
fn port_rows(model: &Model) -> Result<Vec<Vec<String>>, String> {
    let bits = model.bits;
    let mut rows: Vec<Vec<String>> = Vec::new();
    let mut seen = BTreeSet::new();
    for port in register::ports(bits) {
        let group = match port.trim_end_matches(|c: char| c.is_ascii_digit()) {
            bus @ ("D" | "Q") if port.len() > 1 => format!("{}[{}:0]", bus, bits - 1),
            _ => port.clone(),
        };
        if !seen.insert(group.clone()) {
            continue;
        }
        let (direction, meaning) = match group.chars().next().filter(|_| group.contains('[')) {
            Some('D') => ("in", "Data to store".to_string()),
            Some('Q') => ("out", "Restored data".to_string()),
            _ => match port.as_str() {
                "SET" => ("in", "Set pulse, first step of restore".into()),
                "RE" => ("in", "Read enable, second step of restore".into()),
                "WE" => ("in", "Write enable, program step of a store".into()),
                "ERASE" => ("in", "Erase step of a store".into()),
                "CG" => (
                    "inout, analog",
                    format!("Control gate, 0 V idle and erase, {:.1} V program, {:.1} V restore", VSTORE, model.vcg_read),
                ),
                "SL" => ("inout", "Source line, VDD during erase, 0 V otherwise".into()),
                "VDD" => ("supply", format!("{:.1} V core supply", model.vdd)),
                "VSS" => ("supply", "Ground".into()),
                other => return Err(format!("port {} of {} has no entry in the datasheet", other, model.name)),
            },
        };
        rows.push(vec![group, direction.to_string(), meaning]);
    }
    Ok(rows)
}

fn mode_rows(model: &Model) -> Vec<Vec<String>> {
    let read = format!("{:.1} V", model.vcg_read);
    let store = format!("{:.1} V", VSTORE);
    [
        ["Idle", "all low", "0 V", "0 V", "off", "off", "off", "holds"],
        ["Erase", "ERASE", "0 V", "VDD", "on", "off", "off", "holds"],
        ["Program", "WE", store.as_str(), "0 V", "off", "off", "on", "holds"],
        ["Restore, set", "SET", "0 V", "0 V", "on", "on", "off", "set to 1"],
        ["Restore, read", "RE", read.as_str(), "0 V", "on", "on", "off", "reset where the pair reads 0"],
    ]
    .iter()
    .map(|row| row.iter().map(|c| c.to_string()).collect())
    .collect()
}

fn ns(value: f64) -> String {
    format!("{:.2}", value)
}

impl Sheet {
    fn text(&self, file: &str, margin_svg: &str, restore_svg: &str, model: &Model, area: &[(String, f64, f64)]) -> Result<String, String> {
        let name = &model.name;
        let label = self.run.label();
        let report = &self.run.report;
        let mut out = String::new();
        let _ = writeln!(out, ".. {} : generated by {} emit from the {}, do not edit\n", file, GENERATOR, label);
        let title = format!("{} datasheet", name);
        let rule = "=".repeat(title.len() + 4);
        let _ = write!(out, "{}\n  {}\n{}\n\n", rule, title, rule);

        // Design
        heading(&mut out, 1, "Design");
        let _ = write!(
            out,
            "``{}`` is a nonvolatile shadow register of {} bits. Each bit holds a complementary pair of floating-gate cells, whose \
             gates are coupled to CG through caged metal fringe capacitors (FiCC), a latch sense amplifier and a restore latch. \
             D = 1 programs cell B, so after a store RBL discharges faster than RBL_B and the restore leaves Q = 1.\n\n",
            name, model.bits
        );
        let _ = write!(
            out,
            "Every figure below comes from the {}{}. The layout figures come from the views in the folder of this datasheet.\n\n",
            label,
            if report.not_run.is_empty() { String::new() } else { format!(", which left out {}", report.not_run.join(", ")) }
        );

        // Ports
        heading(&mut out, 2, "Ports");
        out.push_str("The ports of the register are listed below in the order of its SPICE subcircuit.\n\n");
        table(&mut out, &["Port", "Direction", "Meaning"], &port_rows(model)?);

        // Modes
        heading(&mut out, 3, "Modes");
        out.push_str(
            "The control block derives the gate enables of every pair from the inputs as in the table below. SG are the \
             source gates, DG_R the read gates and DG_W the write gates.\n\n",
        );
        table(&mut out, &["Mode", "Inputs", "CG", "SL", "SG", "DG_R", "DG_W", "Restore latch"], &mode_rows(model));
        out.push_str(
            "Each input acts only while it is the one of ERASE, WE, SET and RE that is high. With two or more high at once \
             the register is idle: every gate stays off, the precharge stays on and every Q holds. A store is an erase of \
             both cells followed by a program, and a restore is a set followed by a read.\n\n",
        );

        // Timing
        heading(&mut out, 4, "Timing");
        let s = &self.sequence;
        let _ = write!(
            out,
            "The restore sequence of ``benches/restore.sp`` as the run simulated it is listed below, in ns after VDD starts \
             to rise. Every input edge takes {} ns.\n\n",
            ns(s.t_edge)
        );
        table(
            &mut out,
            &["Step", "Input", "Rises (ns)", "Length (ns)", "Level"],
            &[
                vec!["Set".into(), "SET".into(), ns(s.t_set), ns(s.set_len), "VDD".into()],
                vec!["CG to the read level".into(), "CG".into(), ns(s.t_cg), format!("{} ramp, then held", ns(s.cg_edge)), format!("{:.2} V", s.vcg)],
                vec!["Read".into(), "RE".into(), ns(s.t_re), ns(s.re_len), "VDD".into()],
            ],
        );
        let _ = write!(
            out,
            "SET must stay high for at least {} ns and RE for at least {} ns, the widths that the restore bench runs at \
             every corner and mismatch sample, and a shorter RE can end before CAP and leave every Q at 1. CG must be at its \
             read level before RE rises and stay there until RE falls, as the restore bench runs at every corner and mismatch \
             sample, and a CG that reaches the level late or leaves it early can leave every Q at 1.\n\n",
            ns(s.set_len),
            ns(s.re_len)
        );
        let typical = self.corners.iter().find(|c| c.name == TYPICAL).ok_or_else(|| {
            format!("values.csv: no {} or {} at {}", MARGIN_ROW, TIME_ROW, TYPICAL)
        })?;
        let _ = write!(
            out,
            "The events of the restore at {} are listed below, in ns after RE crosses half the supply. SAE and CAP are those \
             of the restore of the pattern (the first of the two data orders), and the last Q is the latest over both orders.\n\n",
            TYPICAL
        );
        table(
            &mut out,
            &["Event", "Time (ns)"],
            &[
                vec!["SAE rises".into(), ns(self.events.sae)],
                vec!["CAP rises".into(), ns(self.events.cap)],
                vec!["Last Q within 10 % of its final level".into(), ns(typical.restore_ns)],
            ],
        );
        let _ = write!(
            out,
            "SAE rises {} ns after the start of the read, the last of PRE_B, RE_L and SG to cross half the supply. The \
             restore waveform at {} is shown below.\n\n",
            ns(self.events.read_to_sae),
            TYPICAL
        );
        let _ = write!(
            out,
            ".. figure:: {}\n   :alt: Restore waveform at {}\n\n   Restore of the pattern at {}, bit 0 stores 1. From the {}.\n\n",
            restore_svg, TYPICAL, TYPICAL, label
        );
        out.push_str(
            "The restore time and the smallest correct-sign bitline differential at SAE over the eight bits and both data \
             orders are listed below for each corner.\n\n",
        );
        let rows: Vec<Vec<String>> = self
            .corners
            .iter()
            .map(|c| vec![c.name.clone(), ns(c.restore_ns), format!("{:.1}", c.margin_mv)])
            .collect();
        table(&mut out, &["Corner", "Restore time (ns)", "Differential at SAE (mV)"], &rows);
        let _ = write!(
            out,
            ".. figure:: {}\n   :alt: Bitline differential at SAE at each corner\n\n   Smallest correct-sign bitline \
             differential at SAE at each corner, with the {} limit of at least {} mV. The least is marked. From the {}.\n\n",
            margin_svg,
            MARGIN_ROW,
            trim_number(report.margin_limit),
            label
        );
        match &self.store {
            Some(p) => {
                let _ = write!(
                    out,
                    "The store pulses of ``benches/pattern.sp`` as the run simulated it at {} are listed below, each in ns \
                     after the first input of its step rises. Every input edge takes {} ns.\n\n",
                    TYPICAL,
                    ns(p.t_edge)
                );
                table(
                    &mut out,
                    &["Step", "Edge", "Time (ns)"],
                    &[
                        vec!["Erase".into(), "ERASE rises".into(), ns(0.0)],
                        vec!["Erase".into(), format!("SL starts to rise to VDD in {} ns", ns(p.sl_edge)), ns(p.sl_rise)],
                        vec!["Erase".into(), "SL starts to fall".into(), ns(p.sl_fall)],
                        vec!["Erase".into(), "ERASE starts to fall".into(), ns(p.erase_fall)],
                        vec!["Program".into(), "WE rises".into(), ns(0.0)],
                        vec!["Program".into(), format!("CG starts to rise to {:.1} V in {} ns", p.vstore, ns(p.cg_ramp)), ns(p.cg_rise)],
                        vec!["Program".into(), format!("CG starts to fall to 0 V in {} ns", ns(p.cg_ramp)), ns(p.cg_fall)],
                        vec!["Program".into(), "WE starts to fall".into(), ns(p.we_fall)],
                    ],
                );
            }
            None => {
                out.push_str(
                    "The store pulses were not measured in this run: it holds no run of the pattern testbench \
                     (``benches/pattern.sp``, folder spec/pattern).\n\n",
                );
            }
        }

        // Specification
        heading(&mut out, 5, "Specification");
        out.push_str(
            "The rows of the specification are listed below with the figures of the run (its spec/table.md), each the \
             worst over the corners and samples that the row names.\n\n",
        );
        out.push_str(&list_table(&self.table));
        out.push('\n');

        // Area
        heading(&mut out, 6, "Area");
        out.push_str("The drawn size of each part of the register is listed below, as ``libcage emit`` measures it.\n\n");
        let rows: Vec<Vec<String>> = area
            .iter()
            .map(|(part, w, h)| vec![part.clone(), format!("{:.2} x {:.2}", w, h), format!("{:.1}", w * h)])
            .collect();
        table(&mut out, &["Part", "Size (um)", "Area (um2)"], &rows);
        let (_, w, h) = area
            .iter()
            .find(|(part, _, _)| part == name)
            .ok_or_else(|| format!("no drawn {} to measure", name))?;
        let _ = write!(out, "The register takes {:.1} um2 a bit.\n\n", w * h / model.bits as f64);

        // Antenna ratios
        heading(&mut out, 7, "Antenna ratios");
        let _ = write!(
            out,
            "Neither floating gate carries a diode. The antenna ratios of the {} floating gates of ``{}.gds`` come from \
             ``python3 scripts/antenna.py`` (its output {} in this folder), against the first number of each rule in the \
             Antenna section of the kit's Magic tech file. The greatest ratio of each layer is listed below with its net, \
             and with the least ratio of that layer over every floating gate.\n\n",
            fg_nets(model.bits).len(),
            name,
            ANTENNA_FILE
        );
        let rows: Vec<Vec<String>> = antenna_worst(&self.antenna)
            .into_iter()
            .map(|(r, least)| {
                vec![
                    r.layer.clone(),
                    r.area.clone(),
                    r.net.clone(),
                    format!("{:.3}", r.metal_um2),
                    format!("{:.2}", r.gate_um2),
                    format!("{:.3}", r.ratio),
                    format!("{:.3}", least),
                    trim_number(r.limit),
                    if r.over { "over".into() } else { "within".into() },
                ]
            })
            .collect();
        table(&mut out, &["Layer", "Area", "Net", "Metal (um2)", "Gate (um2)", "Ratio", "Least ratio", "Limit", "Result"], &rows);

        // Charge model
        heading(&mut out, 8, "Charge model and its caveats");
        let _ = write!(
            out,
            "The write itself is not simulated. The store is checked against a stated charge model, which maps the state \
             of each cell at the end of each pulse to its new threshold step. A cell whose gate-to-channel voltage reaches \
             the program threshold, 0.9 x alpha x {:.1} V, becomes +{} V, a cell whose source stands 0.9 x VDD above its \
             floating gate becomes 0 V, and every other cell keeps its step. A cell between the program threshold and the \
             level of an unwritten cell is a failed store. Alpha is the coupling ratio that the testbench measures in \
             the same run, {:.4} to {:.4} over the cells at {} in the restore testbench, against {:.3} in design.toml.\n\n",
            VSTORE,
            trim_number(model.dvth),
            self.events.alpha_least,
            self.events.alpha_most,
            TYPICAL,
            model.alpha
        );
        out.push_str(
            "The model rests on the measured write and erase of the FiCC cell in \"CMOS-compatible ultra-low-power \
             non-volatile memory and its application to sensor node chip\", section 4(1), figure 3. With a write voltage of \
             5 V the threshold converges to about 4 V after about 5 s, and with an erase voltage of 3 V it falls to 2 V or \
             below after about 100 s. The same section notes that the erase can not bring the threshold back to its initial \
             value in a short time, which is why the pair is read differentially and never against a fixed level.\n\n",
        );
        let pulse = match &self.store {
            Some(p) => format!(
                "The pattern testbench holds CG at {:.1} V for {} ns, and the model takes the end state as reached.",
                p.vstore,
                ns(p.cg_fall - p.cg_rise - p.cg_ramp)
            ),
            None => "The model takes the end state of a pulse as reached, however short the pulse.".to_string(),
        };
        let _ = write!(
            out,
            "{} The measured write and erase took seconds, so a store of the part must be expected to need pulses of \
             that order, with the CG supply and the inputs held for that time. The model does not give the length.\n\n",
            pulse
        );
        let _ = write!(
            out,
            "The gate oxide of nfet_g5v0d10v5 is {:.1} nm thick in the kit's model, so {:.1} V on CG sets at most {:.1} MV/cm \
             across it, {:.1} MV/cm with the greatest coupling ratio of {:.4}. This field is lower than in the process of the \
             measurement, so the measured write and erase times do not carry over, and a write of this register at \
             {:.1} V has not been shown. The report gives no oxide thickness for the measured cell.\n",
            FG_OXIDE_NM,
            VSTORE,
            VSTORE / FG_OXIDE_NM * 10.0,
            self.events.alpha_most * VSTORE / FG_OXIDE_NM * 10.0,
            self.events.alpha_most,
            VSTORE
        );
        Ok(out)
    }
}

/// A number as short as it reads, 50 and not 50.0.
fn trim_number(value: f64) -> String {
    let text = format!("{:.4}", value);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

// ------------------------------------------------------------------------------
// Plots
// ------------------------------------------------------------------------------

fn xml(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;")
}

/// A step of 1, 2 or 5 times a power of ten that splits `span` into about
/// `parts` intervals.
fn tick_step(span: f64, parts: f64) -> f64 {
    let raw = (span / parts).max(1e-12);
    let power = 10f64.powf(raw.log10().floor());
    [1.0, 2.0, 5.0, 10.0].iter().map(|m| m * power).find(|s| *s >= raw).unwrap_or(10.0 * power)
}

fn svg_open(out: &mut String, file_line: &str, width: f64, height: f64) {
    let _ = write!(
        out,
        "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n<!-- {} -->\n<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" \
         height=\"{h}\" viewBox=\"0 0 {w} {h}\" font-family=\"sans-serif\" font-size=\"12\">\n<rect width=\"{w}\" \
         height=\"{h}\" fill=\"white\"/>\n",
        xml(file_line),
        w = width,
        h = height
    );
}

fn svg_text(out: &mut String, x: f64, y: f64, anchor: &str, text: &str) {
    let _ = writeln!(out, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"{}\">{}</text>", x, y, anchor, xml(text));
}

/// Bars of the bitline differential at SAE per corner, the limit as a
/// dashed line and the least bar marked.
pub fn margin_svg(corners: &[Corner], limit: f64, label: &str) -> Result<String, String> {
    let worst = worst(corners).ok_or("no corners to plot")?;
    let caption = wrap(&format!("From the {}", label), 90);
    let (width, height) = (720.0, 344.0 + 16.0 * caption.len() as f64);
    let (left, right, top, bottom) = (70.0, 630.0, 40.0, 300.0);
    let greatest = corners.iter().map(|c| c.margin_mv).fold(limit, f64::max);
    let least = corners.iter().map(|c| c.margin_mv).fold(0.0f64.min(limit), f64::min);
    let step = tick_step(greatest - least, 6.0);
    let low = (least / step).floor() * step;
    let high = ((greatest * 1.1) / step).ceil() * step;
    let y = |v: f64| bottom - (v - low) / (high - low) * (bottom - top);

    let mut out = String::new();
    svg_open(&mut out, &format!("margin plot : generated by {} emit from the {}, do not edit", GENERATOR, label), width, height);
    svg_text(&mut out, width / 2.0, 22.0, "middle", "Smallest correct-sign bitline differential at SAE per corner");

    // Axis and grid
    let mut tick = low;
    while tick <= high + step * 1e-6 {
        let _ = writeln!(out, "<line x1=\"{left}\" y1=\"{y:.1}\" x2=\"{right}\" y2=\"{y:.1}\" stroke=\"#dddddd\"/>", y = y(tick));
        svg_text(&mut out, left - 8.0, y(tick) + 4.0, "end", &trim_number(tick));
        tick += step;
    }
    let _ = writeln!(out, "<line x1=\"{left}\" y1=\"{top}\" x2=\"{left}\" y2=\"{bottom}\" stroke=\"black\"/>");
    let _ = writeln!(
        out,
        "<text x=\"18\" y=\"{:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 18 {:.1})\">Differential at SAE (mV)</text>",
        (top + bottom) / 2.0,
        (top + bottom) / 2.0
    );

    // Bars
    let slot = (right - left) / corners.len() as f64;
    for (index, corner) in corners.iter().enumerate() {
        let x = left + slot * index as f64 + slot * 0.2;
        let (y0, y1) = (y(corner.margin_mv.max(0.0)), y(corner.margin_mv.min(0.0)));
        let (class, fill, note) = if index == worst { ("bar worst", "#d9822b", ", least") } else { ("bar", "#4a7ab5", "") };
        let _ = writeln!(
            out,
            "<rect class=\"{}\" x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"{}\"><title>{}: {:.1} mV{}</title></rect>",
            class,
            x,
            y0,
            slot * 0.6,
            (y1 - y0).max(0.5),
            fill,
            xml(&corner.name),
            corner.margin_mv,
            note
        );
        svg_text(&mut out, x + slot * 0.3, y0 - 5.0, "middle", &format!("{:.1}", corner.margin_mv));
        svg_text(&mut out, x + slot * 0.3, bottom + 18.0, "middle", &corner.name);
        if index == worst {
            svg_text(&mut out, x + slot * 0.3, bottom + 34.0, "middle", "least");
        }
    }
    let _ = writeln!(out, "<line x1=\"{left}\" y1=\"{b:.1}\" x2=\"{right}\" y2=\"{b:.1}\" stroke=\"black\"/>", b = y(0.0f64.max(low)));

    // Limit
    let _ = writeln!(
        out,
        "<line class=\"limit\" x1=\"{left}\" y1=\"{y:.1}\" x2=\"{right}\" y2=\"{y:.1}\" stroke=\"#c0392b\" stroke-dasharray=\"6 4\"/>",
        y = y(limit)
    );
    svg_text(&mut out, right + 6.0, y(limit) + 4.0, "start", &format!("limit {} mV", trim_number(limit)));

    for (index, line) in caption.iter().enumerate() {
        svg_text(&mut out, left, bottom + 56.0 + 16.0 * index as f64, "start", line);
    }
    out.push_str("</svg>\n");
    Ok(out)
}

/// One lane a signal, the bitlines sharing a taller one, against time in ns.
pub fn restore_svg(wave: &Wave, label: &str) -> String {
    let lane = 46.0;
    let gap = 12.0;
    let (left, right, top) = (110.0, 700.0, 40.0);
    let lanes: Vec<(&[&str], f64, f64)> =
        LANES.iter().map(|signals| if signals.len() > 1 { (*signals, 0.0, 2.0 * lane) } else { (*signals, 0.0, lane) }).collect();
    let bottom = top + lanes.iter().map(|(_, _, h)| h + gap).sum::<f64>() - gap;
    let caption = wrap(&format!("From the {}", label), 90);
    let (width, height) = (720.0, bottom + 56.0 + 16.0 * caption.len() as f64);
    let end = *wave.time_ns.last().unwrap_or(&1.0);
    let start = *wave.time_ns.first().unwrap_or(&0.0);
    let span = (end - start).max(1e-9);
    let x = |t: f64| left + (t - start) / span * (right - left);
    let full = wave.signals.values().flatten().fold(0.0f64, |a, b| a.max(*b));
    let scale = (full / 0.5).ceil().max(1.0) * 0.5;

    let mut out = String::new();
    svg_open(&mut out, &format!("restore waveform : generated by {} emit from the {}, do not edit", GENERATOR, label), width, height);
    svg_text(&mut out, width / 2.0, 22.0, "middle", &format!("Restore of the pattern at {}, bit 0", TYPICAL));

    // Time grid
    let step = tick_step(span, 8.0);
    let mut tick = (start / step).ceil() * step;
    while tick <= end + step * 1e-6 {
        let _ = writeln!(out, "<line x1=\"{x:.1}\" y1=\"{top}\" x2=\"{x:.1}\" y2=\"{bottom}\" stroke=\"#e4e4e4\"/>", x = x(tick));
        svg_text(&mut out, x(tick), bottom + 18.0, "middle", &trim_number(tick));
        tick += step;
    }
    svg_text(&mut out, (left + right) / 2.0, bottom + 36.0, "middle", "Time (ns)");

    // Lanes
    let colours = ["#1f4e8c", "#d9822b"];
    let mut base = top;
    for (signals, low, size) in lanes {
        base += size;
        let floor = low * scale;
        let y = |v: f64| base - (v.clamp(floor - 0.1 * scale, 1.1 * scale) - floor) / (scale - floor) * size;
        let _ = writeln!(out, "<line x1=\"{left}\" y1=\"{b:.1}\" x2=\"{right}\" y2=\"{b:.1}\" stroke=\"#999999\"/>", b = base);
        let middle = base - size / 2.0;
        for (which, signal) in signals.iter().enumerate() {
            let row = middle - 8.0 * (signals.len() as f64 - 1.0) + 16.0 * which as f64;
            let _ = writeln!(
                out,
                "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\" fill=\"{}\">{}</text>",
                left - 10.0,
                row,
                colours[which % colours.len()],
                signal
            );
            let Some(values) = wave.signals.get(*signal) else { continue };
            let points: Vec<String> =
                wave.time_ns.iter().zip(values).map(|(t, v)| format!("{:.1},{:.1}", x(*t), y(*v))).collect();
            let _ = writeln!(
                out,
                "<polyline class=\"{}\" fill=\"none\" stroke=\"{}\" stroke-width=\"1.2\" points=\"{}\"/>",
                signal,
                colours[which % colours.len()],
                points.join(" ")
            );
        }
        svg_text(&mut out, left - 10.0, middle + 8.0 * signals.len() as f64 + 6.0, "end", &format!("{} to {} V", trim_number(floor), trim_number(scale)));
        base += gap;
    }
    for (index, line) in caption.iter().enumerate() {
        svg_text(&mut out, left, bottom + 60.0 + 16.0 * index as f64, "start", line);
    }
    out.push_str("</svg>\n");
    out
}

/// Words of `text` in lines of at most `width` characters.
fn wrap(text: &str, width: usize) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for word in text.split_whitespace() {
        match lines.last_mut() {
            Some(line) if line.len() + 1 + word.len() <= width => {
                line.push(' ');
                line.push_str(word);
            }
            _ => lines.push(word.to_string()),
        }
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str = include_str!("../../tests/fixtures/datasheet_run/spec/table.md");
    const VALUES: &str = include_str!("../../tests/fixtures/datasheet_run/spec/values.csv");
    const REPORT: &str = include_str!("../../tests/fixtures/datasheet_run/report.json");
    const DECK: &str = include_str!("../../tests/fixtures/datasheet_run/spec/restore/tt/run.sp");
    const LOG: &str = include_str!("../../tests/fixtures/datasheet_run/spec/restore/tt/run.log");
    const WAVE: &str = include_str!("../../tests/fixtures/datasheet_run/spec/restore/tt/restore_wave.txt");
    const PATTERN: &str = include_str!("../../tests/fixtures/datasheet_pattern_run.sp");
    const ANTENNA: &str = include_str!("../../tests/fixtures/datasheet_antenna.txt");

    fn corner(name: &str, margin_mv: f64) -> Corner {
        Corner { name: name.into(), margin_mv, restore_ns: 10.0 }
    }

    /// The corner of the bar that the plot marks as the least.
    fn marked(svg: &str) -> String {
        let at = svg.find("class=\"bar worst\"").expect("a marked bar");
        let title = &svg[at..];
        let title = &title[title.find("<title>").unwrap() + 7..];
        title[..title.find(':').unwrap()].to_string()
    }

    #[test]
    fn table_becomes_a_list_table() {
        let table = parse_table(TABLE).unwrap();
        assert_eq!(table.header, ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]);
        assert_eq!(table.rows.len(), 18);
        let text = list_table(&table);
        assert!(text.starts_with(".. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n"), "{}", text);
        assert!(text.contains(
            "   * - Smallest correct-sign bitline differential at SAE, pairs at 0 V and +0.1 V\n     - at least 50\n     - 142.03\n     - mV\n     - ff_hot\n"
        ));
        // An empty cell is an empty item
        assert!(text.contains("   * - Wrong bits over stored and restored patterns 00, FF, 55, AA\n     - at most 0\n     -\n     - bits\n"));
        assert_eq!(text.matches("   * -").count(), 19);
        assert_eq!(text.lines().filter(|l| l.starts_with("     -") || l.starts_with("   * -")).count(), 19 * 8);
    }

    #[test]
    fn table_markup_is_escaped() {
        let table = parse_table("| Row | Note |\n|---|:--:|\n| a \\| b | *x* and `y` of ff_hot and z_ |\n").unwrap();
        assert_eq!(table.rows[0], ["a | b", "*x* and `y` of ff_hot and z_"]);
        assert!(list_table(&table).contains("   * - a \\| b\n     - \\*x\\* and \\`y\\` of ff_hot and z\\_\n"));
    }

    #[test]
    fn missing_or_garbled_table_fails() {
        assert!(parse_table("").unwrap_err().contains("empty"));
        assert!(parse_table("| Row | Limit |\n").unwrap_err().contains("no rule"));
        assert!(parse_table("| Row | Limit |\n|---|---|\n").unwrap_err().contains("no rows"));
        assert!(parse_table("| Row | Limit |\n| a | b |\n").unwrap_err().contains("line 2"));
        let short = TABLE.replacen("| met |", "|", 1);
        assert!(parse_table(&short).unwrap_err().contains("line 3: 7 cells against 8 columns"));
        let cut = TABLE.replacen("| at most 0 | 0 | bits | tt | 0 | 0 | met |", "| at most 0 | 0 | bits", 1);
        assert!(parse_table(&cut).unwrap_err().contains("not a table row"));
    }

    #[test]
    fn values_give_each_corner() {
        let corners = corners(&parse_values(VALUES).unwrap()).unwrap();
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "sf_cold", "fs_hot"]);
        assert_eq!(corners[0], Corner { name: "tt".into(), margin_mv: 193.151, restore_ns: 11.5611 });
        assert_eq!(corners[worst(&corners).unwrap()].name, "ff_hot");
    }

    #[test]
    fn garbled_values_line_fails() {
        let bad = VALUES.replacen("restore_margin,ss_hot,167.999,mV,layout", "restore_margin,ss_hot,167.9x9,mV,layout", 1);
        let error = parse_values(&bad).unwrap_err();
        assert!(error.starts_with("values.csv line 11: the value is not a number"), "{}", error);
        let short = VALUES.replacen("restore_time,tt,11.5611,ns,layout", "restore_time,tt,11.5611,ns", 1);
        assert!(parse_values(&short).unwrap_err().contains("4 fields, not 5"));
        let open = VALUES.replacen("\"tt, sigma of 40 samples\"", "\"tt, sigma of 40 samples", 1);
        assert!(parse_values(&open).unwrap_err().contains("unclosed quote"));
        assert!(parse_values("row,where,value\n").unwrap_err().contains("line 1"));
        assert!(parse_values(&VALUES.replacen("11.5611", "nan", 1)).is_err());
        assert!(parse_values("").is_err());
    }

    #[test]
    fn corners_need_both_rows_once() {
        let values = parse_values(VALUES).unwrap();
        let without = |row: &str, place: &str| -> Vec<Value> {
            values.iter().filter(|v| !(v.row == row && v.place == place)).cloned().collect()
        };
        assert!(corners(&without(TIME_ROW, "ss_hot")).unwrap_err().contains("corners"));
        let mut twice = without(TIME_ROW, "ss_hot");
        twice.push(Value { row: TIME_ROW.into(), place: "tt".into(), value: 1.0, unit: "ns".into() });
        assert!(corners(&twice).unwrap_err().contains("twice"));
        let mut volts = values.clone();
        volts.iter_mut().find(|v| v.row == MARGIN_ROW).unwrap().unit = "V".into();
        assert!(corners(&volts).unwrap_err().contains("not mV"));
        let none: Vec<Value> = values.iter().filter(|v| v.row != MARGIN_ROW).cloned().collect();
        assert!(corners(&none).unwrap_err().contains("no restore_margin"));
    }

    #[test]
    fn least_margin_in_both_orders() {
        for (list, least) in [
            (vec![corner("tt", 100.0), corner("ff_hot", 200.0)], "tt"),
            (vec![corner("tt", 200.0), corner("ff_hot", 100.0)], "ff_hot"),
            (vec![corner("tt", 100.0), corner("ff_hot", 100.0)], "tt"),
        ] {
            assert_eq!(list[worst(&list).unwrap()].name, least);
            let svg = margin_svg(&list, 50.0, "run r").unwrap();
            assert_eq!(marked(&svg), least);
            assert_eq!(svg.matches("class=\"bar worst\"").count(), 1);
            assert_eq!(svg.matches("class=\"bar\"").count(), 1);
        }
        assert!(margin_svg(&[], 50.0, "run r").is_err());
    }

    #[test]
    fn margin_plot_draws_the_limit_and_names_its_run() {
        let list = vec![corner("tt", 193.151), corner("ff_hot", 142.031), corner("ss_cold", 274.594)];
        let svg = margin_svg(&list, 50.0, "signoff 1.6c run of nvreg8 in build/signoff/nvreg8, verdict OPEN, commit abc1234").unwrap();
        assert!(svg.starts_with("<?xml"));
        assert!(svg.contains("<!-- margin plot : generated by libcage emit from the signoff 1.6c run of nvreg8"));
        assert!(svg.contains(">From the signoff 1.6c run of nvreg8 in build/signoff/nvreg8, verdict OPEN, commit abc1234</text>"));
        let long = margin_svg(&list, 50.0, &format!("run {}", "word ".repeat(40))).unwrap();
        assert!(long.contains(">From the run word word") && long.matches(">word word").count() >= 1);
        assert!(svg.contains("class=\"limit\"") && svg.contains(">limit 50 mV</text>"));
        assert_eq!(marked(&svg), "ff_hot");
        // The limit line lies under every bar's top
        let limit_y: f64 = {
            let at = svg.find("class=\"limit\"").unwrap();
            let rest = &svg[at..];
            let y1 = &rest[rest.find("y1=\"").unwrap() + 4..];
            y1[..y1.find('"').unwrap()].parse().unwrap()
        };
        for rest in svg.split("<rect class=\"bar").skip(1) {
            let y = &rest[rest.find("y=\"").unwrap() + 3..];
            let y: f64 = y[..y.find('"').unwrap()].parse().unwrap();
            assert!(y < limit_y, "{} {}", y, limit_y);
        }
        // A negative margin stays on the plot
        assert!(margin_svg(&[corner("tt", -10000.0), corner("ss", 100.0)], 50.0, "r").is_ok());
    }

    #[test]
    fn report_gives_the_verdict_line_and_limit() {
        let report = parse_report(REPORT).unwrap();
        assert_eq!((report.version.as_str(), report.name.as_str(), report.verdict.as_str()), ("1.6c", "nvreg8", "OPEN"));
        assert!(!report.release);
        assert_eq!(report.margin_limit, 50.0);
        assert!(parse_report(&REPORT.replace("\"OPEN\"", "\"MAYBE\"")).unwrap_err().contains("verdict"));
        assert!(parse_report(&REPORT.replace("(at least 50)", "(at most 50)")).unwrap_err().contains("no limit"));
        assert!(parse_report(&REPORT.replace("\"restore_margin\"", "\"restore_other\"")).unwrap_err().contains("no spec item"));
        assert!(parse_report("{").is_err());
        assert_eq!(least_limit("1 mV (at least 50.5, at most 60) at tt"), Some(50.5));
        assert_eq!(least_limit("1 mV (at least x) at tt"), None);
    }

    #[test]
    fn run_label_names_the_commit_or_why_not() {
        let report = parse_report(REPORT).unwrap();
        let known = Run { folder: "build/signoff/nvreg8".into(), report: report.clone(), commit: Ok("abc1234".into()) };
        assert_eq!(known.label(), "signoff 1.6c run of nvreg8 in build/signoff/nvreg8, verdict OPEN, commit abc1234");
        let unknown = Run { commit: Err("3 of the run's 9 inputs differ from this tree".into()), ..known };
        assert!(unknown.label().ends_with("commit not known (3 of the run's 9 inputs differ from this tree)"));
        // The fixture's inputs are not in this tree
        assert!(run_commit(&report.inputs).is_err());
        assert!(run_commit(&[]).is_err());
    }

    #[test]
    fn deck_parameters_evaluate() {
        let params = Params::parse(DECK);
        let sequence = restore_sequence(&params).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
        assert!(close(sequence.t_set, 4.5) && close(sequence.set_len, 2.5) && close(sequence.t_cg, 7.5));
        assert!(close(sequence.t_re, 8.7) && close(sequence.re_len, 14.0) && close(sequence.t_edge, 0.05));
        assert!(close(sequence.vcg, 1.4) && close(sequence.cg_edge, 0.2));
        let params = Params::parse(".param a = 2\n.PARAM b = {(a + 1) * -2meg / 4}\n.param c = {d}\n.param d = {c}\n.param e = 3x\n.param f = {a +}\n");
        assert_eq!(params.value("B").unwrap(), -1.5e6);
        assert!(params.value("c").unwrap_err().contains("refers to itself"));
        assert!(params.value("e").is_err());
        assert!(params.value("f").is_err());
        assert!(params.value("g").unwrap_err().contains("no parameter g"));
        assert!(restore_sequence(&Params::parse(&DECK.replace(".param t_re ", ".param t_rx "))).is_err());
    }

    #[test]
    fn store_pulses_of_the_pattern_deck() {
        let store = store_pulses(&Params::parse(PATTERN)).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
        assert!(close(store.sl_rise, 3.0) && close(store.sl_edge, 0.5) && close(store.sl_fall, 6.5) && close(store.erase_fall, 8.0));
        assert!(close(store.cg_rise, 3.0) && close(store.cg_ramp, 5.0) && close(store.cg_fall, 11.0) && close(store.we_fall, 17.0));
        assert!(close(store.vstore, 5.0));
        assert!(store_pulses(&Params::parse(&PATTERN.replace(".param ramp ", ".param rump "))).is_err());
    }

    #[test]
    fn log_events() {
        let events = restore_events(LOG).unwrap();
        assert_eq!(events, Events { sae: 5.60119, read_to_sae: 3.55616, cap: 10.7357, alpha_least: 0.920808, alpha_most: 0.920883 });
        assert!(restore_events(&LOG.replace("alpha_most = ", "alpha_max = ")).unwrap_err().contains("no alpha_most"));
        assert!(restore_events(&LOG.replace("t_cap_ns_1 = 10.7357", "")).unwrap_err().contains("no t_cap_ns_1"));
        assert!(restore_events(&format!("{}t_sae_ns_1 = 5.6\n", LOG)).unwrap_err().contains("2 times"));
        assert!(restore_events(&LOG.replace("t_sae_ns_1 = 5.60119", "t_sae_ns_1 = five")).is_err());
    }

    #[test]
    fn waveform_columns() {
        let wave = parse_wave(WAVE).unwrap();
        assert_eq!(wave.signals.len(), 9);
        assert!(wave.time_ns.len() >= 10);
        assert!(wave.signals["Q0"].last().unwrap() > &1.6);
        assert!(parse_wave(&WAVE.replace("v(xdut.sae)", "v(xdut.sa)")).unwrap_err().contains("no column v(xdut.sae)"));
        let lines: Vec<&str> = WAVE.lines().collect();
        let cut = format!("{}\n{}\n", lines[..20].join("\n"), &lines[20][..40]);
        assert!(parse_wave(&cut).unwrap_err().contains("columns against"));
        assert!(parse_wave(&lines[..5].join("\n")).unwrap_err().contains("too few"));
        let svg = restore_svg(&wave, "run r");
        assert_eq!(svg.matches("<polyline").count(), 9);
        assert!(svg.contains(">From the run r</text>"));
    }

    #[test]
    fn antenna_report() {
        let ratios = parse_antenna(ANTENNA, "nvreg8", 8).unwrap();
        assert_eq!(ratios.len(), 18 * 9);
        let worst = antenna_worst(&ratios);
        assert_eq!(worst.len(), 9);
        let met2 = &worst.iter().find(|(r, _)| r.layer == "met2").unwrap();
        assert_eq!((met2.0.ratio, met2.0.limit, met2.0.net.as_str()), (77.814, 400.0, "FGA0"));
        assert!(parse_antenna(ANTENNA, "nvslice", 8).unwrap_err().contains("line 1"));
        let cut: String = ANTENNA.lines().take(40).map(|l| format!("{}\n", l)).collect();
        assert!(parse_antenna(&cut, "nvreg8", 8).unwrap_err().contains("cut short"));
        let garbled = ANTENNA.replacen("FGA3     met2   sidewall      62.2512", "FGA3     met2   sidewall      62.2x12", 1);
        assert!(parse_antenna(&garbled, "nvreg8", 8).unwrap_err().contains("unparsed line"));
        let over = ANTENNA.replacen("77.814     400  ok", "77.814     400  OVER", 1);
        assert!(parse_antenna(&over, "nvreg8", 8).unwrap_err().contains("summary counts 0"));
        assert!(parse_antenna(ANTENNA, "nvreg8", 7).unwrap_err().contains("floating gates"));
        assert!(parse_antenna("", "nvreg8", 8).is_err());
    }

    #[test]
    fn greatest_antenna_ratio_in_both_orders() {
        let ratio = |net: &str, value: f64| Ratio {
            net: net.into(),
            layer: "met2".into(),
            area: "sidewall".into(),
            metal_um2: value,
            gate_um2: 0.8,
            ratio: value,
            limit: 400.0,
            over: false,
        };
        for (list, greatest) in [
            (vec![ratio("FGA0", 70.0), ratio("FGB0", 80.0)], "FGB0"),
            (vec![ratio("FGA0", 80.0), ratio("FGB0", 70.0)], "FGA0"),
        ] {
            let worst = antenna_worst(&list);
            assert_eq!(worst.len(), 1);
            assert_eq!((worst[0].0.net.as_str(), worst[0].1), (greatest, 70.0));
        }
    }

    #[test]
    fn file_names_of_the_register() {
        assert_eq!(file_names("nvreg8"), ["nvreg8_datasheet.rst", "nvreg8_margin.svg", "nvreg8_restore.svg"]);
    }

    #[test]
    fn every_port_has_a_row() {
        let model = Model { name: "nvreg8".into(), bits: 8, alpha: 0.91, dvth: 0.1, vdd: 1.8, vcg_read: 1.4 };
        let rows = port_rows(&model).unwrap();
        let groups: Vec<&str> = rows.iter().map(|r| r[0].as_str()).collect();
        assert_eq!(groups, ["D[7:0]", "Q[7:0]", "SET", "RE", "WE", "ERASE", "CG", "SL", "VDD", "VSS"]);
        assert_eq!(rows[6][2], "Control gate, 0 V idle and erase, 5.0 V program, 1.4 V restore");
        assert_eq!(mode_rows(&model)[2][2], "5.0 V");
        assert_eq!(mode_rows(&model)[4][2], "1.4 V");
    }
}
