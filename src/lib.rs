// ------------------------------------------------------------------------------
// lib.rs : libcage generator library
// ------------------------------------------------------------------------------

pub mod cells;
pub mod circuit;
pub mod cmd;
pub mod device;
pub mod ficc;
pub mod geom;
pub mod kit;
pub mod layout;
pub mod size;
pub mod views;
