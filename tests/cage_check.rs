// ------------------------------------------------------------------------------
// cage_check.rs : closed-cage check on damaged FiCC layouts
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use libcage::cells::pair::nvpair;
use libcage::device::MosSize;
use libcage::ficc::check::{check_gds, is_fg_name, CageReport, CAGE_RULES};
use libcage::ficc::design::{self, FiccDesign};
use libcage::geom::{bbox, Nm, Point, Rect};
use libcage::kit::{self, Kit, Layer};
use libcage::layout::Cell;

// ------------------------------------------------------------------------------
// Inputs
// ------------------------------------------------------------------------------

const THIN: MosSize = MosSize { w: 420, l: 500, fingers: 1 };

fn sky130() -> Kit {
    kit::by_name("sky130A").expect("sky130A kit")
}

/// The 30 fF design, built once for every test.
fn design() -> &'static FiccDesign {
    static DESIGN: OnceLock<FiccDesign> = OnceLock::new();
    DESIGN.get_or_init(|| design::for_target(&sky130(), 30.0).expect("30 fF design"))
}

fn ficc() -> &'static Cell {
    &design().element.cell
}

/// The complementary pair of the 30 fF design.
fn pair() -> &'static Cell {
    static PAIR: OnceLock<Cell> = OnceLock::new();
    PAIR.get_or_init(|| nvpair(&sky130(), &design().ficc, THIN).expect("nvpair").cell)
}

/// The cage outline of one side of the pair: the lone FiCC's, moved by the
/// offset of that side's FG label from the FiCC's FG pin.
fn pair_cage(fg: &str) -> Rect {
    let label = pair().labels.iter().find(|label| label.net == fg).expect("FG label").at;
    let pin = ficc().pins.iter().find(|pin| pin.net == "FG").expect("FG pin").rect.centre();
    outline(ficc()).shift(label.x - pin.x, label.y - pin.y)
}

/// The pair with one FG label renamed, or dropped when `name` is None.
fn relabelled(cell: &Cell, fg: &str, name: Option<&str>) -> Cell {
    let mut out = cell.clone();
    assert_eq!(out.labels.iter().filter(|label| label.net == fg).count(), 1, "one {} label", fg);
    match name {
        Some(name) => out.labels.iter_mut().filter(|label| label.net == fg).for_each(|label| label.net = name.into()),
        None => out.labels.retain(|label| label.net != fg),
    }
    out
}

/// The cage outline, which the roof fills.
fn outline(cell: &Cell) -> Rect {
    bbox(cell.on(Layer::Met3)).expect("met3 roof")
}

/// Bounding box of the met2 shapes joined to the FG pin.
fn fg_electrode(cell: &Cell) -> Rect {
    let pin = cell.pins.iter().find(|pin| pin.net == "FG").expect("FG pin");
    let metal: Vec<Rect> = cell.on(Layer::Met2).copied().collect();
    let mut joined: Vec<bool> = metal.iter().map(|rect| rect.contains(&pin.rect)).collect();
    let mut grew = true;
    while grew {
        grew = false;
        for i in 0..metal.len() {
            if !joined[i] && (0..metal.len()).any(|j| joined[j] && metal[i].touches(&metal[j])) {
                joined[i] = true;
                grew = true;
            }
        }
    }
    bbox(metal.iter().zip(&joined).filter(|(_, on)| **on).map(|(rect, _)| rect)).expect("FG met2")
}

/// Cuts of one layer on the left wall of a cage's ring, lowest first.
fn wall_of(cell: &Cell, cage: Rect, layer: Layer) -> Vec<Rect> {
    let wall = Rect::new(cage.x0, cage.y0, cage.x0 + CAGE_RULES.ring_width, cage.y1);
    let mut cuts: Vec<Rect> = cell.on(layer).copied().filter(|cut| wall.contains(cut)).collect();
    cuts.sort_by_key(|cut| cut.centre().y);
    cuts
}

fn left_wall(cell: &Cell, layer: Layer) -> Vec<Rect> {
    wall_of(cell, outline(cell), layer)
}

/// Index of the left-wall cut nearest the middle of a cage's wall.
fn middle_of(cell: &Cell, cage: Rect, layer: Layer) -> usize {
    let half = cage.centre().y;
    let cuts = wall_of(cell, cage, layer);
    (0..cuts.len())
        .min_by_key(|i| (cuts[*i].centre().y - half).abs())
        .expect("left wall cuts")
}

fn middle(cell: &Cell, layer: Layer) -> usize {
    middle_of(cell, outline(cell), layer)
}

/// The cell without the via1 and via2 cuts nearest the middle of a cage's left
/// wall. Returns the midpoint of the via1 gap left behind and its length.
fn without_column(cell: &Cell, cage: Rect) -> (Cell, Point, Nm) {
    let via1 = wall_of(cell, cage, Layer::Via1);
    let via2 = wall_of(cell, cage, Layer::Via2);
    let (index1, index2) = (middle_of(cell, cage, Layer::Via1), middle_of(cell, cage, Layer::Via2));
    let out = replaced(cell, Layer::Via1, via1[index1], &[]);
    let out = replaced(&out, Layer::Via2, via2[index2], &[]);
    let (below, above) = (via1[index1 - 1].centre(), via1[index1 + 1].centre());
    (out, Point::new(below.x, (below.y + above.y) / 2), above.y - below.y)
}

/// The cell with one shape of a layer replaced by others.
fn replaced(cell: &Cell, layer: Layer, old: Rect, new: &[Rect]) -> Cell {
    let found = cell.shapes.iter().filter(|shape| shape.layer == layer && shape.rect == old).count();
    assert_eq!(found, 1, "{:?} {:?} is drawn {} times", layer, old, found);
    let mut out = cell.clone();
    out.shapes.retain(|shape| !(shape.layer == layer && shape.rect == old));
    out.add_all(layer, new.iter().copied());
    out
}

/// The cell with one left-wall cut moved up or down so that its centre lies
/// `gap` above the centre of the cut below it. Returns the midpoint of that gap.
fn with_gap(cell: &Cell, layer: Layer, index: usize, gap: Nm) -> (Cell, Point) {
    let cuts = left_wall(cell, layer);
    let below = cuts[index - 1].centre();
    let above = cuts[index + 1].centre();
    assert!(below.y + gap < above.y, "gap {} would pass the next cut", gap);
    let cut = cuts[index];
    let moved = cut.shift(0, below.y + gap - cut.centre().y);
    assert!(moved.on_grid(), "{:?} is off the 5 nm grid", moved);
    let midpoint = Point::new((below.x + moved.centre().x) / 2, (below.y + moved.centre().y) / 2);
    (replaced(cell, layer, cut, &[moved]), midpoint)
}

/// A small region around a point, for the rounding of the reported place.
fn around(point: Point) -> Rect {
    Rect::new(point.x, point.y, point.x, point.y).grow(5)
}

// ------------------------------------------------------------------------------
// Running the check
// ------------------------------------------------------------------------------

/// A fresh folder under the system temp folder, removed when dropped.
struct Scratch {
    folder: PathBuf,
}

impl Scratch {
    fn new(case: &str) -> Scratch {
        let folder = std::env::temp_dir().join(format!("libcage_cage_check_{}_{}", std::process::id(), case));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).expect("scratch folder");
        Scratch { folder }
    }

    fn file(&self, name: &str) -> PathBuf {
        self.folder.join(name)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        std::fs::remove_dir_all(&self.folder).ok();
    }
}

/// What `check_gds` and the `cage-check` command said of one file.
struct Outcome {
    library: Result<Vec<(String, CageReport)>, String>,
    success: bool,
    stdout: String,
    stderr: String,
}

fn check_file(path: &Path) -> Outcome {
    let library = check_gds(&sky130(), path, None);
    let output = Command::new(env!("CARGO_BIN_EXE_libcage"))
        .arg("cage-check")
        .arg(path)
        .output()
        .expect("run libcage");
    Outcome {
        library,
        success: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

fn check_cell(case: &str, cell: &Cell) -> Outcome {
    let scratch = Scratch::new(case);
    let path = scratch.file(&format!("{}.gds", case));
    cell.write_gds(&sky130(), &path).expect("write GDS");
    check_file(&path)
}

/// The place of a reason ending in "at (x, y) um", in nm.
fn place(reason: &str) -> Option<Point> {
    let start = reason.rfind(" at (")? + " at (".len();
    let (x, y) = reason[start..].strip_suffix(") um")?.split_once(", ")?;
    let nm = |text: &str| text.parse::<f64>().ok().map(|value| (value * 1000.0).round() as Nm);
    Some(Point::new(nm(x)?, nm(y)?))
}

impl Outcome {
    /// Both pass with one line per floating gate, in the order given; returns
    /// the library's reports.
    fn passes_as(&self, names: &[&str]) -> Vec<CageReport> {
        assert!(self.success, "libcage cage-check failed: {}", self.stderr);
        let reports = self
            .library
            .as_ref()
            .unwrap_or_else(|reason| panic!("check_gds failed: {}", reason));
        let found: Vec<&str> = reports.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(found, names);
        let lines: Vec<&str> = self.stdout.lines().collect();
        assert_eq!(lines.len(), names.len(), "libcage cage-check said: {}", self.stdout);
        for (line, name) in lines.iter().zip(names) {
            assert!(line.starts_with(&format!("{}: cage closed", name)), "libcage cage-check said: {}", line);
        }
        reports.iter().map(|(_, report)| report.clone()).collect()
    }

    /// Both pass on a cell with the one floating gate FG.
    fn passes(&self) -> CageReport {
        self.passes_as(&["FG"]).remove(0)
    }

    /// Both fail with the same one-line reason, which names the fault.
    fn fails(&self, fault: &str) -> String {
        let reason = match &self.library {
            Ok(report) => panic!("check_gds passed: {:?}", report),
            Err(reason) => reason.clone(),
        };
        assert!(reason.contains(fault), "check_gds: no '{}' in '{}'", fault, reason);
        assert!(!self.success, "libcage cage-check passed: {}", self.stdout);
        let lines: Vec<&str> = self.stderr.lines().collect();
        assert_eq!(lines.len(), 1, "libcage stderr is not one line: {:?}", self.stderr);
        assert_eq!(lines[0], format!("libcage: {}", reason));
        reason
    }

    /// As `fails`, and the reason places the fault inside a region.
    fn fails_in(&self, fault: &str, region: Rect) -> String {
        let reason = self.fails(fault);
        let at = place(&reason).unwrap_or_else(|| panic!("no place in um: {}", reason));
        assert!(region.contains_point(at), "'{}' is not inside {}", reason, region);
        reason
    }
}

// ------------------------------------------------------------------------------
// Clean cells
// ------------------------------------------------------------------------------

#[test]
fn clean_ficc_passes() {
    let report = check_cell("clean", ficc()).passes();

    assert_eq!(report.outline, outline(ficc()));
    assert!(report.via1_gap <= CAGE_RULES.via1_max_gap);
    assert!(report.via2_gap <= CAGE_RULES.via2_max_gap);
}

#[test]
fn cap_command_output_passes() {
    let scratch = Scratch::new("cap_command");
    let status = Command::new(env!("CARGO_BIN_EXE_libcage"))
        .args(["cap", "--target", "30f", "--kit", "sky130A", "--out"])
        .arg(&scratch.folder)
        .output()
        .expect("run libcage cap")
        .status;
    assert!(status.success());

    check_file(&scratch.file("ficc.gds")).passes();
    check_file(&scratch.file("comb_probe.gds")).fails("met2 ring is open");
}

#[test]
fn clean_ficc_probe_passes() {
    let probe = libcage::ficc::ficc_probe_cell(&sky130(), "ficc_probe", &design().ficc).expect("probe cell");

    check_cell("clean_probe", &probe.cell).passes();
}

// ------------------------------------------------------------------------------
// Via rows
// ------------------------------------------------------------------------------

#[test]
fn via_column_removed_fails() {
    let (cell, midpoint, gap) = without_column(ficc(), outline(ficc()));

    let reason = check_cell("column_removed", &cell).fails_in("FG: via1 row has a gap", around(midpoint));
    assert!(reason.contains(&format!("{:.3} um", gap as f64 / 1000.0)), "{}", reason);
}

#[test]
fn via1_gap_at_limit_passes() {
    let (cell, _) = with_gap(ficc(), Layer::Via1, middle(ficc(), Layer::Via1), CAGE_RULES.via1_max_gap);

    let report = check_cell("via1_at_limit", &cell).passes();
    assert_eq!(report.via1_gap, CAGE_RULES.via1_max_gap);
}

#[test]
fn via1_gap_past_limit_fails() {
    let (cell, midpoint) = with_gap(ficc(), Layer::Via1, middle(ficc(), Layer::Via1), CAGE_RULES.via1_max_gap + 5);

    let reason = check_cell("via1_past_limit", &cell).fails_in("via1 row has a gap", around(midpoint));
    assert!(reason.contains("gap of 0.485 um"), "{}", reason);
}

#[test]
fn via2_gap_at_limit_passes() {
    let (cell, _) = with_gap(ficc(), Layer::Via2, middle(ficc(), Layer::Via2), CAGE_RULES.via2_max_gap);

    let report = check_cell("via2_at_limit", &cell).passes();
    assert_eq!(report.via2_gap, CAGE_RULES.via2_max_gap);
}

#[test]
fn via2_gap_past_limit_fails() {
    let (cell, midpoint) = with_gap(ficc(), Layer::Via2, middle(ficc(), Layer::Via2), CAGE_RULES.via2_max_gap + 5);

    let reason = check_cell("via2_past_limit", &cell).fails_in("via2 row has a gap", around(midpoint));
    assert!(reason.contains("gap of 0.605 um"), "{}", reason);
}

/// Two enlarged via1 gaps on the left wall, given from the bottom up. The
/// loop runs down the left wall, so the upper gap comes first along the ring.
fn two_gaps(case: &str, lower: Nm, upper: Nm) {
    let centre = middle(ficc(), Layer::Via1);
    let (cell, lower_at) = with_gap(ficc(), Layer::Via1, centre - 4, lower);
    let (cell, upper_at) = with_gap(&cell, Layer::Via1, centre + 4, upper);
    let larger_at = if lower > upper { lower_at } else { upper_at };

    let reason = check_cell(case, &cell).fails_in("via1 row has a gap", around(larger_at));
    assert!(reason.contains("gap of 0.490 um"), "{}", reason);
}

#[test]
fn larger_via_gap_second_is_reported() {
    two_gaps("larger_second", 490, 470);
}

#[test]
fn larger_via_gap_first_is_reported() {
    two_gaps("larger_first", 470, 490);
}

// ------------------------------------------------------------------------------
// Ring, floor and roof
// ------------------------------------------------------------------------------

/// The cell with the ring's left wall split at mid-height by a gap.
fn split_wall(gap: Nm) -> (Cell, Rect) {
    let bounds = outline(ficc());
    let wall = ficc()
        .on(Layer::Met2)
        .copied()
        .find(|rect| rect.x0 == bounds.x0 && rect.x1 == bounds.x0 + CAGE_RULES.ring_width)
        .expect("left wall");
    let split = libcage::geom::snap_down(bounds.centre().y);
    let pieces = [
        Rect::new(wall.x0, wall.y0, wall.x1, split),
        Rect::new(wall.x0, split + gap, wall.x1, wall.y1),
    ];
    let cut = Rect::new(wall.x0, split, wall.x1, split + gap);
    (replaced(ficc(), Layer::Met2, wall, &pieces), cut)
}

#[test]
fn ring_gap_of_one_grid_step_fails() {
    let (cell, _) = split_wall(5);

    let reason = check_cell("ring_gap", &cell).fails("met2 ring is open");
    assert!(place(&reason).is_some(), "no place in um: {}", reason);
}

#[test]
fn ring_gap_is_placed_at_the_gap() {
    let (cell, cut) = split_wall(5);

    check_cell("ring_gap_place", &cell).fails_in("met2 ring is open", cut.grow(CAGE_RULES.ring_width));
}

#[test]
fn ring_pieces_touching_pass() {
    let (cell, _) = split_wall(0);

    check_cell("ring_touching", &cell).passes();
}

/// Met2 joined to the outer edge of the ring, as the fill between the cages of
/// a pair, must not widen the cage outline that the via rows are taken on.
#[test]
fn ring_joined_from_outside_keeps_its_outline() {
    let cage = outline(ficc());
    let mut cell = ficc().clone();
    cell.add(Layer::Met2, Rect::new(cage.x0 - 2000, cage.y0, cage.x0, cage.y1));

    assert_eq!(check_cell("ring_joined", &cell).passes().outline, cage);
    let (cell, midpoint, _) = without_column(&cell, cage);
    check_cell("ring_joined_column", &cell).fails_in("FG: via1 row has a gap", around(midpoint));
}

#[test]
fn second_floor_opening_fails() {
    let hole = Rect::new(2000, 5000, 2500, 5500);
    let floor = ficc()
        .on(Layer::Met1)
        .copied()
        .find(|rect| rect.contains(&hole.grow(5)))
        .expect("floor around the hole");
    let around_hole = [
        Rect::new(floor.x0, floor.y0, floor.x1, hole.y0),
        Rect::new(floor.x0, hole.y1, floor.x1, floor.y1),
        Rect::new(floor.x0, hole.y0, hole.x0, hole.y1),
        Rect::new(hole.x1, hole.y0, floor.x1, hole.y1),
    ];
    let cell = replaced(ficc(), Layer::Met1, floor, &around_hole);

    check_cell("floor_hole", &cell).fails_in("opening other than the FG exit", hole);
}

/// The cell with the roof's left edge moved to `x`.
fn roof_from(x: Nm) -> Cell {
    let roof = outline(ficc());
    replaced(ficc(), Layer::Met3, roof, &[Rect::new(x, roof.y0, roof.x1, roof.y1)])
}

#[test]
fn roof_short_of_margin_fails() {
    let cover = fg_electrode(ficc()).grow(CAGE_RULES.margin);
    let cell = roof_from(cover.x0 + 5);

    let strip = Rect::new(cover.x0, cover.y0, cover.x0 + 5, cover.y1);
    check_cell("roof_short", &cell).fails_in("met3 roof does not cover", strip);
}

#[test]
fn roof_at_margin_passes() {
    let cover = fg_electrode(ficc()).grow(CAGE_RULES.margin);
    let cell = roof_from(cover.x0);

    check_cell("roof_at_margin", &cell).passes();
}

// ------------------------------------------------------------------------------
// FG exit
// ------------------------------------------------------------------------------

/// The floor pieces around the FG exit, as bottom, top, left and right.
fn floor_pieces(cell: &Cell) -> [Rect; 4] {
    let cage = outline(cell);
    let floor: Vec<Rect> = cell.on(Layer::Met1).copied().filter(|rect| cage.contains(rect)).collect();
    let full = |rect: &&Rect| rect.x0 == cage.x0 && rect.x1 == cage.x1;
    [
        *floor.iter().filter(full).find(|rect| rect.y0 == cage.y0).expect("floor below the exit"),
        *floor.iter().filter(full).find(|rect| rect.y1 == cage.y1).expect("floor above the exit"),
        *floor.iter().find(|rect| rect.x0 == cage.x0 && rect.x1 < cage.x1).expect("floor left of the exit"),
        *floor.iter().find(|rect| rect.x1 == cage.x1 && rect.x0 > cage.x0).expect("floor right of the exit"),
    ]
}

fn exit_opening(cell: &Cell) -> Rect {
    let [bottom, top, left, right] = floor_pieces(cell);
    Rect::new(left.x1, bottom.y1, right.x0, top.y0)
}

/// The cell with the exit opening grown up and to the right to the given
/// width and height.
fn with_exit(width: Nm, height: Nm) -> (Cell, Rect) {
    let cage = outline(ficc());
    let pieces = floor_pieces(ficc());
    let old = exit_opening(ficc());
    let new = Rect::new(old.x0, old.y0, old.x0 + width, old.y0 + height);
    assert!(new.contains(&old), "{} does not hold {}", new, old);
    let mut cell = ficc().clone();
    cell.shapes.retain(|shape| !(shape.layer == Layer::Met1 && pieces.contains(&shape.rect)));
    cell.add_all(
        Layer::Met1,
        [
            Rect::new(cage.x0, cage.y0, cage.x1, new.y0),
            Rect::new(cage.x0, new.y1, cage.x1, cage.y1),
            Rect::new(cage.x0, new.y0, new.x0, new.y1),
            Rect::new(new.x1, new.y0, cage.x1, new.y1),
        ],
    );
    (cell, new)
}

// The bound is written out, 1.200 um, so that a change to the rule shows here.
#[test]
fn exit_at_bound_passes() {
    let old = exit_opening(ficc());
    let cases = [
        ("exit_wide", 1200, old.height()),
        ("exit_tall", old.width(), 1200),
        ("exit_square", 1200, 1200),
    ];
    for (case, width, height) in cases {
        let (cell, opening) = with_exit(width, height);

        let report = check_cell(case, &cell).passes();
        assert_eq!(report.exit, opening, "{}", case);
    }
}

#[test]
fn exit_past_bound_fails() {
    let old = exit_opening(ficc());
    for (case, width, height) in [("exit_too_wide", 1205, old.height()), ("exit_too_tall", old.width(), 1205)] {
        let (cell, opening) = with_exit(width, height);

        let reason = check_cell(case, &cell).fails_in("FG: FG exit is", around(opening.centre()));
        let um = |nm: Nm| nm as f64 / 1000.0;
        let size = format!("{:.3} x {:.3} um, over the 1.200 um bound", um(width), um(height));
        assert!(reason.contains(&size), "{}", reason);
    }
}

// ------------------------------------------------------------------------------
// Files that hold no cage
// ------------------------------------------------------------------------------

#[test]
fn missing_file_fails() {
    let scratch = Scratch::new("missing");

    check_file(&scratch.file("absent.gds")).fails("no such file");
}

#[test]
fn garbled_files_fail() {
    let scratch = Scratch::new("garbled");
    let text = scratch.file("text_cell.bin");
    std::fs::write(&text, "HEADER 600\nBGNLIB\nthis is not a GDS stream\n").expect("write text");

    // Fixed pseudo-random bytes
    let mut state: u32 = 0x2545_f491;
    let noise: Vec<u8> = (0..4096)
        .map(|_| {
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            (state >> 24) as u8
        })
        .collect();
    let random = scratch.file("garbled_cell.bin");
    std::fs::write(&random, noise).expect("write noise");

    check_file(&text).fails("not a readable GDS file");
    check_file(&random).fails("not a readable GDS file");
}

#[test]
fn uncaged_comb_fails() {
    let probe = libcage::ficc::comb_probe_cell(&sky130(), "comb_probe", design().comb).expect("comb probe");

    let reason = check_cell("comb_probe", &probe.cell).fails("met2 ring is open");
    assert!(place(&reason).is_some(), "no place in um: {}", reason);
}

#[test]
fn lone_labelled_plate_fails() {
    let mut cell = Cell::new("lone_plate");
    cell.add(Layer::Met2, Rect::new(0, 0, 2000, 2000));
    cell.pin("FG", Layer::Met2, Rect::new(900, 900, 1100, 1100));

    let reason = check_cell("lone_plate", &cell).fails("met2 ring is open");
    assert!(place(&reason).is_some(), "no place in um: {}", reason);
}

#[test]
fn missing_fg_label_fails() {
    let mut cell = ficc().clone();
    cell.pins.retain(|pin| pin.net != "FG");

    check_cell("no_label", &cell).fails("no FG label on met2");
}

#[test]
fn plate_without_label_or_gate_fails() {
    let mut cell = Cell::new("bare_plate");
    cell.add(Layer::Met2, Rect::new(0, 0, 2000, 2000));

    check_cell("bare_plate", &cell).fails("bare_plate: no FG label on met2: no inner electrode to check");
}

// ------------------------------------------------------------------------------
// Every floating gate of a cell
// ------------------------------------------------------------------------------

#[test]
fn fg_names() {
    for name in ["FG", "FGA", "FGB", "FG0"] {
        assert!(is_fg_name(name), "{}", name);
    }
    for name in ["", "F", "fg", "fgb", "FG_B", "FGb", "XFG", "GB"] {
        assert!(!is_fg_name(name), "{}", name);
    }
}

#[test]
fn clean_nvpair_passes() {
    let reports = check_cell("nvpair", pair()).passes_as(&["FGA", "FGB"]);

    assert_eq!(reports[0].outline, pair_cage("FGA"));
    assert_eq!(reports[1].outline, pair_cage("FGB"));
}

/// The pair with the middle via column of one cage's left wall removed fails
/// on that cage alone.
fn one_cage_opened(fg: &str, other: &str) {
    let (cell, midpoint, _) = without_column(pair(), pair_cage(fg));

    let reason = check_cell(&format!("nvpair_column_{}", fg), &cell)
        .fails_in(&format!("nvpair: {}: via1 row has a gap", fg), around(midpoint));
    assert!(!reason.contains(&format!("{}:", other)), "{}", reason);
}

#[test]
fn nvpair_fgb_column_removed_fails() {
    one_cage_opened("FGB", "FGA");
}

#[test]
fn nvpair_fga_column_removed_fails() {
    one_cage_opened("FGA", "FGB");
}

#[test]
fn nvpair_both_columns_removed_names_both() {
    let (cell, _, _) = without_column(pair(), pair_cage("FGA"));
    let (cell, _, _) = without_column(&cell, pair_cage("FGB"));

    let reason = check_cell("nvpair_columns", &cell).fails("FGA: via1 row has a gap");
    assert!(reason.contains("; FGB: via1 row has a gap"), "{}", reason);
}

#[test]
fn nvpair_fgb_renamed_fails() {
    for name in ["fgb", "GB", "FG_B"] {
        let cell = relabelled(pair(), "FGB", Some(name));

        let fault = format!("floating gate with no FG label on met2, labelled {}", name);
        check_cell(&format!("nvpair_renamed_{}", name), &cell).fails_in(&fault, pair_cage("FGB"));
    }
}

#[test]
fn nvpair_fgb_label_removed_fails() {
    let cell = relabelled(pair(), "FGB", None);

    check_cell("nvpair_unlabelled", &cell).fails_in("floating gate with no FG label on met2", pair_cage("FGB"));
}

#[test]
fn nvpair_renamed_and_opened_fails() {
    let (cell, _, _) = without_column(pair(), pair_cage("FGB"));
    let cell = relabelled(&cell, "FGB", Some("fgb"));

    check_cell("nvpair_renamed_opened", &cell).fails_in("labelled fgb", pair_cage("FGB"));
}

#[test]
fn one_name_on_two_electrodes_fails() {
    let cell = relabelled(pair(), "FGB", Some("FGA"));

    check_cell("nvpair_fga_twice", &cell).fails("label FGA names two electrodes");
}

#[test]
fn two_names_on_one_electrode_fail() {
    let mut cell = ficc().clone();
    let pin = cell.pins.iter().find(|pin| pin.net == "FG").expect("FG pin").rect;
    cell.label("FGA", Layer::Met2, pin.centre());

    check_cell("two_names", &cell).fails("labels FG and FGA name one electrode");
}

#[test]
fn unlabelled_gate_outside_the_cage_fails() {
    let cage = outline(ficc());
    let diff = Rect::new(cage.x1 + 2000, cage.y0, cage.x1 + 3000, cage.y0 + 420);
    let poly = Rect::new(diff.x0 + 250, diff.y0 - 130, diff.x0 + 750, diff.y1 + 130);
    let mut cell = ficc().clone();
    cell.add(Layer::Diff, diff);
    cell.add(Layer::Poly, poly);

    let fault = "floating gate with no FG label on met2";
    let reason = check_cell("lone_gate", &cell).fails_in(fault, around(poly.centre()));
    assert!(!reason.contains("FG:"), "{}", reason);
}
