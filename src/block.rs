//! The routed block of the library, generated from cells/. Every cell sits between kit cells at
//! fixed origins in each of R0, MY, MX and R180, and a Muller pipeline of c2_1 with kit
//! inverters between its stages is placed around them by the flow.

use std::fmt::Write;

pub const DESIGN: &str = "yamuk_cells";
pub const PIPELINE_CELL: &str = "yamuk__c2_1";
pub const PIPELINE_STAGES: usize = 16;
pub const ORIENTATIONS: [&str; 4] = ["R0", "MY", "MX", "R180"];

const LEFT_KIT: &str = "sky130_fd_sc_hd__inv_1";
const RIGHT_KIT: &str = "sky130_fd_sc_hd__nand2_1";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const TAP: &str = "sky130_fd_sc_hd__tapvpwrvgnd_1";

// Sizes, nm
const SITE_W: i64 = 460;
const ROW_H: i64 = 2720;
const LEFT_KIT_SITES: i64 = 3;
const RIGHT_KIT_SITES: i64 = 3;

/// The power grid stops (PDN-0185) on cores under 28.8 µm each way, so the core is at least
/// 63 sites by 11 rows.
pub const MIN_CORE_SITES: i64 = 63;
pub const MIN_CORE_ROWS: i64 = 11;
/// Double rows kept free of fixed cells for the pipeline.
const PIPELINE_DOUBLE_ROWS: i64 = 4;
/// Sites left free before the first slot of a double row and between slots, for tap cells.
const SLOT_GAP_SITES: i64 = 3;
const MARGIN_X: i64 = 12 * SITE_W;
const MARGIN_Y: i64 = 2 * ROW_H;

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    /// Full name, as in yamuk__c2_1.
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub sites: i64,
}

/// One cell in one orientation between its kit neighbours: an inverter in each row on its
/// left and a NAND2 in each row on its right.
#[derive(Clone, Debug, PartialEq)]
pub struct Slot {
    pub cell: usize,
    pub orientation: &'static str,
    /// Lower-left corner of the left neighbours, in sites and double rows from the core origin.
    pub site: i64,
    pub double_row: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub cells: Vec<Cell>,
    pub slots: Vec<Slot>,
    pub core_sites: i64,
    pub core_rows: i64,
}

impl Slot {
    pub fn instance(&self, cells: &[Cell]) -> String {
        format!("fixed_{}_{}", short(&cells[self.cell].name), self.orientation.to_lowercase())
    }
}

fn short(name: &str) -> &str {
    name.trim_start_matches(crate::netlist::PREFIX)
}

fn slot_sites(cell: &Cell) -> i64 {
    LEFT_KIT_SITES + cell.sites + RIGHT_KIT_SITES
}

/// Packs the slots into double rows from the bottom of the core, in cell order and then
/// orientation order, and sizes the core around them and the pipeline.
pub fn plan(mut cells: Vec<Cell>) -> Result<Plan, String> {
    if cells.is_empty() {
        return Err("no cells to place".into());
    }
    cells.sort_by(|a, b| a.name.cmp(&b.name));
    if !cells.iter().any(|c| c.name == PIPELINE_CELL) {
        return Err(format!("the pipeline needs {PIPELINE_CELL}, which cells/ does not hold"));
    }
    for cell in &cells {
        if cell.inputs.is_empty() || cell.outputs.is_empty() {
            return Err(format!("{} needs an input and an output to sit between kit cells", cell.name));
        }
    }
    let widest = cells.iter().map(slot_sites).max().unwrap();
    let core_sites = MIN_CORE_SITES.max(2 * SLOT_GAP_SITES + widest);

    let mut slots = Vec::new();
    let (mut site, mut double_row) = (SLOT_GAP_SITES, 0);
    for (index, cell) in cells.iter().enumerate() {
        for orientation in ORIENTATIONS {
            if site + slot_sites(cell) + SLOT_GAP_SITES > core_sites {
                site = SLOT_GAP_SITES;
                double_row += 1;
            }
            slots.push(Slot { cell: index, orientation, site, double_row });
            site += slot_sites(cell) + SLOT_GAP_SITES;
        }
    }
    let core_rows = MIN_CORE_ROWS.max(2 * (double_row + 1 + PIPELINE_DOUBLE_ROWS) + 1);
    Ok(Plan { cells, slots, core_sites, core_rows })
}

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

impl Plan {
    pub fn core(&self) -> [i64; 4] {
        [MARGIN_X, MARGIN_Y, MARGIN_X + self.core_sites * SITE_W, MARGIN_Y + self.core_rows * ROW_H]
    }

    pub fn die(&self) -> [i64; 4] {
        let core = self.core();
        [0, 0, core[2] + MARGIN_X, core[3] + MARGIN_Y]
    }

    /// Structural Verilog. The slots form two chains, one through the lower kit cells and one
    /// through the upper ones, so every pin of every fixed instance is driven or read.
    pub fn netlist(&self) -> String {
        let mut body = String::new();
        let mut wires = Vec::new();
        let line = |body: &mut String, text: String| {
            body.push_str("  ");
            body.push_str(&text);
            body.push('\n');
        };

        // fixed slots
        let count = self.slots.len();
        let chain = |half: &str, k: usize| match k {
            0 => format!("{half}_in"),
            k if k == count => format!("{half}_out"),
            k => format!("{half}_{k}"),
        };
        for (k, slot) in self.slots.iter().enumerate() {
            let cell = &self.cells[slot.cell];
            let name = slot.instance(&self.cells);
            for half in ["lo", "hi"] {
                if k > 0 {
                    wires.push(chain(half, k));
                }
            }
            let driven = [format!("{name}_a"), format!("{name}_b")];
            let read: Vec<String> = cell.outputs.iter().map(|o| format!("{name}_{}", o.to_lowercase())).collect();
            wires.extend(driven.iter().cloned());
            wires.extend(read.iter().cloned());
            line(&mut body, format!("{LEFT_KIT} {name}_left_lo (.A({}), .Y({}));", chain("lo", k), driven[0]));
            line(&mut body, format!("{LEFT_KIT} {name}_left_hi (.A({}), .Y({}));", chain("hi", k), driven[1]));
            let mut pins = Vec::new();
            for (i, input) in cell.inputs.iter().enumerate() {
                let net = driven.get(i).cloned().unwrap_or("side_in".to_string());
                pins.push(format!(".{input}({net})"));
            }
            for (output, net) in cell.outputs.iter().zip(&read) {
                pins.push(format!(".{output}({net})"));
            }
            line(&mut body, format!("{} {name} ({});", cell.name, pins.join(", ")));
            let upper = read.get(1).unwrap_or(&read[0]);
            line(&mut body, format!("{RIGHT_KIT} {name}_right_lo (.A({}), .B(enable), .Y({}));", read[0], chain("lo", k + 1)));
            line(&mut body, format!("{RIGHT_KIT} {name}_right_hi (.A({}), .B(enable), .Y({}));", upper, chain("hi", k + 1)));
        }

        // Muller pipeline: stage i takes its request from stage i - 1 and the inverted
        // acknowledge of stage i + 1
        let stages = PIPELINE_STAGES;
        let q = |i: usize| match i {
            0 => "ack_out".to_string(),
            i if i + 1 == stages => "req_out".to_string(),
            i => format!("stage_{i}_q"),
        };
        for i in 0..stages {
            if i > 0 && i + 1 < stages {
                wires.push(q(i));
            }
            wires.push(format!("stage_{i}_ack_n"));
            let request = if i == 0 { "req_in".to_string() } else { q(i - 1) };
            let acknowledge = if i + 1 < stages { q(i + 1) } else { "ack_in".to_string() };
            line(&mut body, format!("{INVERTER} ack_inv_{i} (.A({acknowledge}), .Y(stage_{i}_ack_n));"));
            line(&mut body, format!("{PIPELINE_CELL} stage_{i} (.A({request}), .B(stage_{i}_ack_n), .Q({}));", q(i)));
        }

        let mut text = String::from("// Generated by yamuk block from cells/; edit the specs or src/block.rs, not this file.\n");
        let _ = writeln!(
            text,
            "module {DESIGN} (lo_in, hi_in, side_in, enable, req_in, ack_in, lo_out, hi_out, req_out, ack_out);"
        );
        text.push_str("  input lo_in, hi_in, side_in, enable, req_in, ack_in;\n");
        text.push_str("  output lo_out, hi_out, req_out, ack_out;\n");
        for wire in &wires {
            let _ = writeln!(text, "  wire {wire};");
        }
        text.push_str(&body);
        text.push_str("endmodule\n");
        text
    }

    /// Instances that the flow must neither remove nor resize: every yamuk instance and every
    /// kit cell at a fixed origin.
    pub fn kept(&self) -> Vec<String> {
        let mut names = Vec::new();
        for slot in &self.slots {
            let name = slot.instance(&self.cells);
            for side in ["left_lo", "left_hi", "right_lo", "right_hi"] {
                names.push(format!("{name}_{side}"));
            }
            names.push(name);
        }
        names.extend((0..PIPELINE_STAGES).map(|i| format!("stage_{i}")));
        names
    }

    /// PRE_FLOORPLAN_TCL: supplies first, then set_dont_touch. In the other order the power grid
    /// skips the kept instances (ODB-0383).
    pub fn pre_floorplan(&self) -> String {
        let mut text = String::from("# Generated by yamuk block from cells/.\n\n# supplies\n");
        for (net, pin, kind) in [("VDD", "VPWR", " -power"), ("VDD", "VPB", ""), ("VSS", "VGND", " -ground"), ("VSS", "VNB", "")] {
            let _ = writeln!(text, "add_global_connection -net {{{net}}} -inst_pattern {{.*}} -pin_pattern {{^{pin}$}}{kind}");
        }
        text.push_str("global_connect\n\n# kept instances\n");
        for name in self.kept() {
            let _ = writeln!(text, "set_dont_touch [get_cells {name}]");
        }
        text
    }

    /// POST_FLOORPLAN_TCL: every slot at its fixed origin, FIRM, once the rows exist, with a tap
    /// cell in each row on its left. The platform's tapcell step puts one tap every 14 um in
    /// alternate rows and skips a place that a fixed cell covers, which left a whole double row
    /// of slots without a tap within the 15 um of LU.2 and LU.3, so each slot brings its own.
    pub fn post_floorplan(&self) -> String {
        let core = self.core();
        let mut text = String::from("# Generated by yamuk block from cells/.\n");
        text.push_str("set block [ord::get_db_block]\n");
        let _ = writeln!(text, "set tap [[ord::get_db] findMaster {TAP}]");
        for slot in &self.slots {
            let cell = &self.cells[slot.cell];
            let name = slot.instance(&self.cells);
            let x = core[0] + slot.site * SITE_W;
            let y = core[1] + 2 * slot.double_row * ROW_H;
            let cell_x = x + LEFT_KIT_SITES * SITE_W;
            let right_x = cell_x + cell.sites * SITE_W;
            let _ = writeln!(text, "\n# {} {}", cell.name, slot.orientation);
            for (side, at_y, orientation) in [("lo", y, "R0"), ("hi", y + ROW_H, "MX")] {
                let _ = writeln!(
                    text,
                    "set inst [odb::dbInst_create $block $tap {name}_tap_{side}]\n\
                     $inst setOrient {orientation}\n\
                     $inst setLocation [ord::microns_to_dbu {}] [ord::microns_to_dbu {}]\n\
                     $inst setPlacementStatus FIRM",
                    um(x - SITE_W),
                    um(at_y)
                );
            }
            for (instance, at_x, at_y, orientation) in [
                (format!("{name}_left_lo"), x, y, "R0"),
                (format!("{name}_left_hi"), x, y + ROW_H, "MX"),
                (name.clone(), cell_x, y, slot.orientation),
                (format!("{name}_right_lo"), right_x, y, "R0"),
                (format!("{name}_right_hi"), right_x, y + ROW_H, "MX"),
            ] {
                let _ = writeln!(
                    text,
                    "place_inst -name {instance} -location {{{} {}}} -orientation {orientation} -status FIRM",
                    um(at_x),
                    um(at_y)
                );
            }
        }
        text
    }

    /// Make variables of the flow that follow the cells.
    pub fn make_fragment(&self) -> String {
        let core = self.core().map(um).join(" ");
        let die = self.die().map(um).join(" ");
        format!(
            "# Generated by yamuk block from cells/.\nexport CORE_AREA = {core}\nexport DIE_AREA = {die}\nexport YAMUK_CELLS = {}\n",
            self.cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(" ")
        )
    }

    /// One line a slot, for the stage's report: cell, orientation and both neighbours.
    pub fn summary(&self) -> String {
        let mut text = format!(
            "core {} sites by {} rows ({} by {} um)\n",
            self.core_sites,
            self.core_rows,
            um(self.core_sites * SITE_W),
            um(self.core_rows * ROW_H)
        );
        for slot in &self.slots {
            let _ = writeln!(
                text,
                "{} {} between {} and {}",
                self.cells[slot.cell].name, slot.orientation, LEFT_KIT, RIGHT_KIT
            );
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str, inputs: &[&str], outputs: &[&str], sites: i64) -> Cell {
        Cell {
            name: name.into(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: outputs.iter().map(|s| s.to_string()).collect(),
            sites,
        }
    }

    fn c2_1() -> Cell {
        cell("yamuk__c2_1", &["A", "B"], &["Q"], 5)
    }

    #[test]
    fn one_cell_fills_four_slots_in_the_first_double_row() {
        let plan = plan(vec![c2_1()]).unwrap();
        assert_eq!(plan.slots.len(), 4);
        assert!(plan.slots.iter().all(|s| s.double_row == 0));
        let orientations: Vec<_> = plan.slots.iter().map(|s| s.orientation).collect();
        assert_eq!(orientations, ORIENTATIONS);
        assert_eq!((plan.core_sites, plan.core_rows), (63, 11));
    }

    #[test]
    fn slots_wrap_into_new_double_rows_and_the_core_grows() {
        let cells: Vec<Cell> = (0..6).map(|i| cell(&format!("yamuk__c{i}_1"), &["A"], &["Q"], 6)).collect();
        let mut cells = cells;
        cells.push(c2_1());
        let plan = plan(cells).unwrap();
        assert_eq!(plan.slots.len(), 28);
        let last = plan.slots.last().unwrap().double_row;
        assert!(last >= 6, "{last}");
        assert_eq!(plan.core_rows, 2 * (last + 1 + PIPELINE_DOUBLE_ROWS) + 1);
        for slot in &plan.slots {
            assert!(slot.site + slot_sites(&plan.cells[slot.cell]) + SLOT_GAP_SITES <= plan.core_sites);
        }
    }

    #[test]
    fn pipeline_cell_is_required() {
        let error = plan(vec![cell("yamuk__c3_1", &["A", "B", "C"], &["Q"], 6)]).unwrap_err();
        assert!(error.contains("yamuk__c2_1"), "{error}");
        assert!(plan(Vec::new()).is_err());
    }

    #[test]
    fn netlist_uses_every_pin_and_chains_the_slots() {
        let plan = plan(vec![c2_1(), cell("yamuk__c2r_1", &["A", "B", "RESET_B"], &["Q"], 6)]).unwrap();
        let text = plan.netlist();
        assert!(text.contains("yamuk__c2r_1 fixed_c2r_1_r180 (.A(fixed_c2r_1_r180_a), .B(fixed_c2r_1_r180_b), .RESET_B(side_in), .Q(fixed_c2r_1_r180_q));"));
        assert!(text.contains("sky130_fd_sc_hd__inv_1 fixed_c2_1_r0_left_lo (.A(lo_in), .Y(fixed_c2_1_r0_a));"));
        assert!(text.contains("sky130_fd_sc_hd__nand2_1 fixed_c2r_1_r180_right_hi (.A(fixed_c2r_1_r180_q), .B(enable), .Y(hi_out));"));
        assert_eq!(text.matches("yamuk__c2_1 stage_").count(), PIPELINE_STAGES);
        assert!(text.contains("sky130_fd_sc_hd__inv_1 ack_inv_15 (.A(ack_in), .Y(stage_15_ack_n));"));
    }

    #[test]
    fn hooks_connect_supplies_before_dont_touch_and_place_every_orientation() {
        let plan = plan(vec![c2_1()]).unwrap();
        let pre = plan.pre_floorplan();
        assert!(pre.find("global_connect\n").unwrap() < pre.find("set_dont_touch").unwrap());
        let post = plan.post_floorplan();
        for orientation in ORIENTATIONS {
            let name = format!("fixed_c2_1_{}", orientation.to_lowercase());
            assert!(post.contains(&format!("place_inst -name {name} -location")), "{post}");
            assert!(post.contains(&format!("-orientation {orientation} -status FIRM")));
        }
        // R0 slot: left kit cells at the core's fourth site, the cell three sites further on
        assert!(post.contains("place_inst -name fixed_c2_1_r0_left_lo -location {6.900 5.440} -orientation R0"));
        assert!(post.contains("dbInst_create $block $tap fixed_c2_1_r0_tap_lo]\n$inst setOrient R0\n$inst setLocation [ord::microns_to_dbu 6.440] [ord::microns_to_dbu 5.440]"));
        assert!(post.contains("dbInst_create $block $tap fixed_c2_1_r0_tap_hi]\n$inst setOrient MX\n$inst setLocation [ord::microns_to_dbu 6.440] [ord::microns_to_dbu 8.160]"));
        assert!(post.contains("place_inst -name fixed_c2_1_r0_left_hi -location {6.900 8.160} -orientation MX"));
        assert!(post.contains("place_inst -name fixed_c2_1_r0 -location {8.280 5.440} -orientation R0"));
        assert!(post.contains("place_inst -name fixed_c2_1_r0_right_lo -location {10.580 5.440} -orientation R0"));
    }
}
