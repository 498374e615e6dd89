// ---------------------------------------------------------------------------
// lib.rs  egwave characteriser modules
// ---------------------------------------------------------------------------

pub mod arcs;
pub mod config;
pub mod deck;
pub mod extract;
pub mod flow;
pub mod grid;
pub mod index;
pub mod kit;
pub mod liberty;
pub mod measure;
pub mod model;
pub mod refine;
pub mod report;
pub mod session;
pub mod spice;
pub mod sta;
pub mod table;
