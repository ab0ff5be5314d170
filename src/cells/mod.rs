// ------------------------------------------------------------------------------
// cells/mod.rs : test cells of the own generators
// ------------------------------------------------------------------------------

pub mod control;
pub mod devices;
pub mod logic;
pub mod pair;
pub mod register;
pub mod sense;
pub mod slice;
