// ------------------------------------------------------------------------------
// ficc/design.rs : geometry chosen for a target capacitance
// ------------------------------------------------------------------------------

use super::{comb, comb_predicted, exit_height, ficc_cell, Built, CombSize, Ficc, FishboneSize};
use crate::geom::{to_um, Nm};
use crate::kit::Kit;

/// Largest side of a FiCC outline that the generator draws.
pub const MAX_SIDE: Nm = 50_000;

/// Smallest arm that leaves room for the FG exit opening beside the spine.
pub const MIN_ARM: Nm = 700;

#[derive(Clone, Debug)]
pub struct FiccDesign {
    pub ficc: Ficc,
    pub element: Built,
    pub comb: CombSize,
    pub comb_c_ff: f64,
}

fn predicted_ff(kit: &Kit, size: FishboneSize) -> Option<(Ficc, Built)> {
    let ficc = Ficc::build(kit, size, exit_height(&size)).ok()?;
    let built = ficc_cell(kit, "ficc", &ficc).ok()?;
    Some((ficc, built))
}

/// The model alone on the unchecked electrodes, for the search.
fn quick_ff(kit: &Kit, size: FishboneSize) -> f64 {
    let e = super::unchecked_electrodes(kit, &size, exit_height(&size));
    crate::ficc::model::coupling(kit.caps, &e.shapes, crate::ficc::model::Net::Fg, crate::ficc::model::Net::Cg).total()
}

fn fits(size: &FishboneSize) -> bool {
    let o = size.outline();
    o.width() <= MAX_SIDE && o.height() <= MAX_SIDE && o.height() >= exit_height(size) + 1500
}

/// Chooses the fishbone whose predicted C(FG,CG) meets the target with the most
/// nearly square outline, and the comb of equal predicted C.
pub fn for_target(kit: &Kit, target_ff: f64) -> Result<FiccDesign, String> {
    let mut best: Option<(f64, FishboneSize)> = None;
    let mut largest = 0.0f64;
    for ribs in 1..=(MAX_SIDE / 560) as usize {
        let size_at = |arm10: Nm| FishboneSize::new(ribs, arm10 * 10);
        let mut lo = MIN_ARM / 10;
        let mut hi = MAX_SIDE / 20;
        if !fits(&size_at(lo)) {
            continue;
        }
        while !fits(&size_at(hi)) && hi > lo {
            hi -= 1;
        }
        let top = quick_ff(kit, size_at(hi));
        largest = largest.max(top);
        if quick_ff(kit, size_at(lo)) > target_ff || top < target_ff {
            continue;
        }
        while hi - lo > 1 {
            let mid = (lo + hi) / 2;
            if quick_ff(kit, size_at(mid)) < target_ff {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        let o = size_at(hi).outline();
        let squareness = (o.width() as f64 / o.height() as f64).ln().abs();
        if best.as_ref().map(|b| squareness < b.0).unwrap_or(true) {
            best = Some((squareness, size_at(hi)));
        }
    }
    let Some((_, size)) = best else {
        return Err(format!(
            "target {:.2} fF does not fit: a FiCC of at most {:.0} um a side gives {:.2} to {:.2} fF",
            target_ff,
            to_um(MAX_SIDE),
            smallest(kit).unwrap_or(0.0),
            largest
        ));
    };
    let (ficc, element) = predicted_ff(kit, size).ok_or_else(|| "the chosen FiCC does not close".to_string())?;
    let (comb, comb_c_ff) = comb_for(kit, element.c_fg_cg.total())?;
    Ok(FiccDesign {
        ficc,
        element,
        comb,
        comb_c_ff,
    })
}

fn smallest(kit: &Kit) -> Option<f64> {
    (1..100)
        .map(|r| FishboneSize::new(r, MIN_ARM))
        .find(fits)
        .map(|s| quick_ff(kit, s))
}

/// The comb whose predicted C(FG,CG) is nearest the FiCC's, near square.
pub fn comb_for(kit: &Kit, c_ff: f64) -> Result<(CombSize, f64), String> {
    let mut best: Option<(f64, CombSize, f64)> = None;
    for fingers in (5..=151).step_by(2) {
        let mut lo: Nm = 100;
        let mut hi: Nm = MAX_SIDE / 10;
        let c_at = |len10: Nm| {
            let size = CombSize { fingers, finger_length: len10 * 10 };
            comb_predicted(kit, &comb(kit, size), &[]).total()
        };
        if c_at(lo) > c_ff || c_at(hi) < c_ff {
            continue;
        }
        while hi - lo > 1 {
            let mid = (lo + hi) / 2;
            if c_at(mid) < c_ff {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        let size = CombSize { fingers, finger_length: hi * 10 };
        let o = size.outline();
        let squareness = (o.width() as f64 / o.height() as f64).ln().abs();
        let c = c_at(hi);
        if best.as_ref().map(|b| squareness < b.0).unwrap_or(true) {
            best = Some((squareness, size, c));
        }
    }
    best.map(|(_, s, c)| (s, c))
        .ok_or_else(|| format!("no comb of at most {:.0} um matches {:.2} fF", to_um(MAX_SIDE), c_ff))
}
