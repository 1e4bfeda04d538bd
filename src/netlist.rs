use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Direction {
    Input,
    Output,
    Supply,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// One transistor, or one finger of a folded transistor. Sizes are in nm.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Netlist {
    /// Full cell name, with the library prefix, as in yamuk__c2_1.
    pub cell: String,
    /// Ports in the kit's order: inputs, VGND VNB VPB VPWR, outputs.
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
}

pub const PREFIX: &str = "yamuk__";
pub const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET_MODEL: &str = "sky130_fd_pr__pfet_01v8_hvt";
/// Model of an nfet from 0.36 up to 0.42 µm wide, where the kit's nfet_01v8 has
/// no bin at L = 0.15 µm. Magic extracts such a device under this name.
pub const SPECIAL_NFET_MODEL: &str = "sky130_fd_pr__special_nfet_01v8";

impl Netlist {
    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|port| port.name == net)
    }
}
