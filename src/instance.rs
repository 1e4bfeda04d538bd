//! The placement and routing instance of one cell: devices, nets, columns and rule distances.

use crate::netlist::{Direction, Netlist, Polarity};
use crate::template as t;
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum NetKind {
    Ground,
    Power,
    Signal,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Net {
    pub name: String,
    pub kind: NetKind,
    /// An input or output of the cell, which needs access points.
    pub pin: bool,
    /// Joins exactly two diffusion terminals and nothing else, so a shared node needs no contact.
    pub private: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub p: bool,
    pub gate: usize,
    pub source: usize,
    pub drain: usize,
    /// Width in 5 nm units.
    pub w: i64,
    pub model: String,
}

/// Distances in 5 nm units.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Rules {
    pub site: i64,
    pub first_contact: i64,
    pub contact_to_gate: i64,
    pub break_pitch: i64,
    pub gate_over_empty: i64,
    pub pad_half_w: i64,
    pub pad_li_half_w: i64,
    pub li_half_w: i64,
    pub pad_shift: i64,
    pub poly_space: i64,
    pub li_space: i64,
    pub gate_half_l: i64,
    pub edge_li: i64,
    /// Two mcons two grid lines apart on close levels keep m1.2 between their pads.
    pub mcon_pitch: i64,
    /// Two levels closer than this put mcons or their pads within ct.2 or m1.2.
    pub mcon_close: i64,
    /// A met1 stub of two points side by side meets m1.6 from this distance between them.
    pub met1_stub: i64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Instance {
    pub cell: String,
    pub nets: Vec<Net>,
    pub devices: Vec<Device>,
    /// Device columns at the widest width searched; every band holds at most one device a column.
    pub columns: usize,
    pub levels: Vec<i64>,
    pub min_sites: i64,
    pub max_sites: i64,
    pub rules: Rules,
}

impl Instance {
    pub fn net(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|n| n.name == name)
    }

    pub fn signal_nets(&self) -> Vec<usize> {
        (0..self.nets.len()).filter(|&n| self.nets[n].kind == NetKind::Signal).collect()
    }

    /// Bands a device may sit in.
    pub fn bands(&self, device: usize) -> [usize; 2] {
        if self.devices[device].p { [1, 2] } else { [0, 3] }
    }
}

pub fn from_netlist(netlist: &Netlist) -> Result<Instance, String> {
    let mut names: Vec<String> = Vec::new();
    let index = |name: &str, names: &mut Vec<String>| -> usize {
        match names.iter().position(|n| n == name) {
            Some(i) => i,
            None => {
                names.push(name.to_string());
                names.len() - 1
            }
        }
    };

    // supplies first, then nets in device order
    index("VGND", &mut names);
    index("VPWR", &mut names);
    let mut devices = Vec::new();
    for d in &netlist.devices {
        let gate = index(&d.gate, &mut names);
        let source = index(&d.source, &mut names);
        let drain = index(&d.drain, &mut names);
        if d.l_nm != t::GATE_L {
            return Err(format!("{}: channel length {} nm, the template draws only {} nm", d.name, d.l_nm, t::GATE_L));
        }
        let limit = if d.polarity == Polarity::P { t::PDIFF_MAX } else { t::NDIFF_MAX };
        if d.w_nm > limit || d.w_nm % 5 != 0 {
            return Err(format!("{}: width {} nm does not fit the band (at most {} nm on the 5 nm grid)", d.name, d.w_nm, limit));
        }
        devices.push(Device {
            name: d.name.clone(),
            p: d.polarity == Polarity::P,
            gate,
            source,
            drain,
            w: t::units(d.w_nm),
            model: d.model.clone(),
        });
    }

    let pins: Vec<&str> = netlist
        .ports
        .iter()
        .filter(|p| p.direction != Direction::Supply)
        .map(|p| p.name.as_str())
        .collect();
    let nets = names
        .iter()
        .enumerate()
        .map(|(i, name)| {
            let kind = match name.as_str() {
                "VGND" => NetKind::Ground,
                "VPWR" => NetKind::Power,
                _ => NetKind::Signal,
            };
            let diffusion = devices.iter().map(|d| (d.source == i) as usize + (d.drain == i) as usize).sum::<usize>();
            let gates = devices.iter().filter(|d| d.gate == i).count();
            let pin = pins.contains(&name.as_str());
            Net {
                name: name.clone(),
                kind,
                pin,
                private: kind == NetKind::Signal && !pin && gates == 0 && diffusion == 2,
            }
        })
        .collect::<Vec<_>>();
    for port in &pins {
        if !nets.iter().any(|n| n.name == *port) {
            return Err(format!("pin {port} reaches no device"));
        }
    }

    let n_count = devices.iter().filter(|d| !d.p).count();
    let p_count = devices.iter().filter(|d| d.p).count();
    let fullest = ((n_count + 1) / 2).max((p_count + 1) / 2);
    // from strips that fill their bands to room for a break in every band
    let min_sites = t::sites_for(fullest);
    let max_sites = t::sites_for(2 * fullest + 2);
    let columns = t::columns_for(max_sites);

    Ok(Instance {
        cell: netlist.cell.clone(),
        nets,
        devices,
        columns,
        levels: t::LEVELS.iter().map(|&y| t::units(y)).collect(),
        min_sites,
        max_sites,
        rules: Rules {
            site: t::units(t::SITE_W),
            first_contact: t::units(t::FIRST_CONTACT),
            contact_to_gate: t::units(t::CONTACT_TO_GATE),
            break_pitch: t::units(t::BREAK),
            // a gate line over an empty band keeps poly.4 from the diffusion ends beside it
            gate_over_empty: t::units(t::CONTACT_TO_DIFF_EDGE + t::POLY_DIFF_SPACE + t::GATE_L / 2),
            pad_half_w: t::units(t::PAD_W / 2),
            pad_li_half_w: t::units(t::PAD_LI_W / 2),
            li_half_w: t::units(t::LI_W / 2),
            pad_shift: t::units(t::PAD_SHIFT),
            poly_space: t::units(t::POLY_SPACE),
            li_space: t::units(t::LI_SPACE),
            gate_half_l: t::units(t::GATE_L / 2),
            edge_li: t::units(t::LI_SPACE / 2),
            mcon_pitch: t::units(t::MCON + 2 * t::M1_MCON_ENC2 + t::M1_SPACE),
            mcon_close: t::units(t::MCON + 2 * t::M1_MCON_ENC + t::M1_SPACE),
            met1_stub: t::units(met1_stub_nm()),
        },
    })
}

/// The least distance between two met1 points side by side, one with an mcon pad, whose union
/// meets m1.6, rounded up to the 5 nm grid.
pub fn met1_stub_nm() -> i64 {
    let pad = (t::MCON + 2 * t::M1_MCON_ENC2) * (t::MCON + 2 * t::M1_MCON_ENC);
    let wire = (t::M1_AREA_NM2 - pad + t::M1_W - 1) / t::M1_W;
    let d = wire - t::M1_W / 2 + (t::MCON / 2 + t::M1_MCON_ENC2);
    (d + 4) / 5 * 5
}
