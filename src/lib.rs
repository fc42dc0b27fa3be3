// PRONG characteriser for the ASAP7 cells

pub mod characterise;
pub mod config;
pub mod grids;
pub mod header;
pub mod liberty;
pub mod libfile;
pub mod logic;
pub mod memory;
pub mod mis;
pub mod mis_report;
pub mod netlist;
pub mod noise;
pub mod ngspice;
pub mod paths;
pub mod pending;
pub mod playback;
pub mod plan;
pub mod refine;
pub mod spef;
pub mod structural;
pub mod tables;
pub mod verilog;
