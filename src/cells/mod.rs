// ------------------------------------------------------------------------------
// cells/mod.rs : test cells of the own generators
// ------------------------------------------------------------------------------

pub mod devices;
pub mod pair;
pub mod sense;
pub mod slice;
