//! Yamuk: a generator of double-height asynchronous handshake cells for SKY130.

pub mod arcs;
pub mod area;
pub mod block;
pub mod cdl;
pub mod cli;
pub mod gds;
pub mod instance;
pub mod layout;
pub mod lef;
pub mod liberty;
pub mod library;
pub mod mag;
pub mod measure;
pub mod model;
pub mod netlist;
pub mod rails;
pub mod realise;
pub mod spec;
pub mod spice_models;
pub mod template;
pub mod util;
pub mod verilog;
