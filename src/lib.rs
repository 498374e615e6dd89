// ---------------------------------------------------------------------------
// lib.rs  egwave characteriser modules
// ---------------------------------------------------------------------------

pub mod arcs;
pub mod compare;
pub mod config;
pub mod datasheet;
pub mod deck;
pub mod designs;
pub mod extract;
pub mod flow;
pub mod grid;
pub mod histogram;
pub mod histograms;
pub mod index;
pub mod kit;
pub mod kitreport;
pub mod liberty;
pub mod mapping;
pub mod measure;
pub mod model;
pub mod netlist;
pub mod playback;
pub mod paths;
pub mod pincap;
pub mod plot;
pub mod rcnet;
pub mod receiver;
pub mod refine;
pub mod report;
pub mod run;
pub mod sdf;
pub mod session;
pub mod sidecar;
pub mod solver;
pub mod spef;
pub mod spice;
pub mod sta;
pub mod table;
pub mod verilog;
