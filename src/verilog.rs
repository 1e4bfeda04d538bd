//! Verilog models of the cells: one sequential UDP for each output, in the kit's primitive style.

use crate::netlist::SUPPLIES;
use crate::spec::Spec;

/// A UDP's row: a level (0, 1 or ?) for each input and for the present state, and the next state
/// (0, 1, x, or - for no change).
#[derive(Clone, Debug, PartialEq, Eq)]
struct Row {
    levels: Vec<char>,
    next: char,
}

/// The inputs of the UDP of `output`: the cell's inputs, then the other outputs that its state
/// function names or that a declared race starts from.
fn udp_inputs(spec: &Spec, output: &str) -> Vec<String> {
    let mut inputs = spec.inputs.clone();
    let equation = spec.state.iter().find(|equation| equation.output == output);
    for other in spec.outputs.iter().filter(|other| *other != output) {
        let named = equation.is_some_and(|equation| equation.function.names(other));
        let raced = spec.races.iter().any(|race| race.from.iter().any(|(net, _)| net == other));
        if named || raced {
            inputs.push(other.clone());
        }
    }
    inputs
}

/// Every row of the UDP of `output` for binary levels, the race starts giving x.
fn binary_rows(spec: &Spec, output: &str, inputs: &[String]) -> Result<Vec<Row>, String> {
    let equation = spec
        .state
        .iter()
        .find(|equation| equation.output == output)
        .ok_or_else(|| format!("{}: no state equation for {output}", spec.cell_name()))?;
    let mut rows = Vec::new();
    for word in 0..1u32 << (inputs.len() + 1) {
        let value = |net: &str| -> bool {
            if net == output {
                return word >> inputs.len() & 1 == 1;
            }
            let position = inputs.iter().position(|name| name == net).expect("a UDP input");
            word >> position & 1 == 1
        };
        let present = value(output);
        let raced = spec.races.iter().any(|race| race.starts(&value));
        let next = if raced {
            'x'
        } else if equation.function.evaluate(&|net| value(net)) == present {
            '-'
        } else if present {
            '0'
        } else {
            '1'
        };
        let mut levels: Vec<char> = (0..inputs.len()).map(|i| if word >> i & 1 == 1 { '1' } else { '0' }).collect();
        levels.push(if present { '1' } else { '0' });
        rows.push(Row { levels, next });
    }
    Ok(rows)
}

/// One row for each input vector where both present states go to one level, or both hold, and
/// otherwise a row for each present state. Then rows that differ in one input only, one 0 and
/// the other 1, with the same present state and next state, become one row with ? there, until
/// no two rows merge.
fn merged(binary: Vec<Row>) -> Vec<Row> {
    let state = binary[0].levels.len() - 1;
    let level = |row: &Row| match row.next {
        '-' => row.levels[state],
        other => other,
    };
    let mut rows: Vec<Row> = Vec::new();
    for row in binary.iter().filter(|row| row.levels[state] == '0') {
        let other = binary
            .iter()
            .find(|other| other.levels[state] == '1' && other.levels[..state] == row.levels[..state])
            .expect("both present states");
        let mut levels = row.levels.clone();
        if row.next == '-' && other.next == '-' {
            levels[state] = '?';
            rows.push(Row { levels, next: '-' });
        } else if level(row) == level(other) && row.next != 'x' {
            levels[state] = '?';
            rows.push(Row { levels, next: level(row) });
        } else {
            rows.push(row.clone());
            rows.push(other.clone());
        }
    }

    loop {
        let mut joined = None;
        'search: for i in 0..rows.len() {
            for j in i + 1..rows.len() {
                if rows[i].next != rows[j].next {
                    continue;
                }
                let differ: Vec<usize> = (0..=state).filter(|&k| rows[i].levels[k] != rows[j].levels[k]).collect();
                if let [k] = differ[..] {
                    let pair = (rows[i].levels[k], rows[j].levels[k]);
                    if k < state && (pair == ('0', '1') || pair == ('1', '0')) {
                        joined = Some((i, j, k));
                        break 'search;
                    }
                }
            }
        }
        let Some((i, j, k)) = joined else { break };
        rows[i].levels[k] = '?';
        rows.remove(j);
    }
    rows
}

fn udp_name(spec: &Spec, output: &str) -> String {
    format!("{}_{}", spec.cell_name(), output.to_lowercase())
}

fn state_wire(output: &str) -> String {
    format!("{}_state", output.to_lowercase())
}

fn udp_text(spec: &Spec, output: &str, text: &mut String) -> Result<(), String> {
    let inputs = udp_inputs(spec, output);
    let rows = merged(binary_rows(spec, output, &inputs)?);
    let ports: Vec<&str> = std::iter::once(output).chain(inputs.iter().map(String::as_str)).collect();
    text.push_str(&format!("primitive {} ({});\n", udp_name(spec, output), ports.join(", ")));
    text.push_str(&format!("    output {output};\n"));
    for input in &inputs {
        text.push_str(&format!("    input {input};\n"));
    }
    text.push_str(&format!("    reg {output};\n\n    table\n"));
    text.push_str(&format!("     // {} : {output} : {output}+\n", inputs.join(" ")));
    for row in rows {
        let (levels, present) = row.levels.split_at(inputs.len());
        let levels: Vec<String> = levels.iter().map(char::to_string).collect();
        text.push_str(&format!("        {} : {} : {};\n", levels.join(" "), present[0], row.next));
    }
    text.push_str("    endtable\nendprimitive\n\n");
    Ok(())
}

/// The Verilog model of one cell: a UDP for each output and the cell's module, whose ports
/// carry the supplies under USE_POWER_PINS as the kit's models do.
pub fn text(spec: &Spec, source: &str) -> Result<String, String> {
    let cell = spec.cell_name();
    let guard = cell.to_uppercase();
    let mut text = format!("// Generated by yamuk verilog from {source}. Do not edit, run make verilog instead.\n\n");
    text.push_str(&format!("`ifndef {guard}_V\n`define {guard}_V\n\n`timescale 1ns / 1ps\n`default_nettype none\n\n"));
    for output in &spec.outputs {
        udp_text(spec, output, &mut text)?;
    }

    let signals: Vec<&str> = spec.inputs.iter().chain(&spec.outputs).map(String::as_str).collect();
    let with_supplies: Vec<&str> =
        spec.inputs.iter().map(String::as_str).chain(SUPPLIES).chain(spec.outputs.iter().map(String::as_str)).collect();
    text.push_str(&format!("`celldefine\nmodule {cell} (\n`ifdef USE_POWER_PINS\n    {}\n`else\n    {}\n`endif\n);\n", with_supplies.join(", "), signals.join(", ")));
    for input in &spec.inputs {
        text.push_str(&format!("    input {input};\n"));
    }
    for output in &spec.outputs {
        text.push_str(&format!("    output {output};\n"));
    }
    text.push_str("`ifdef USE_POWER_PINS\n");
    for supply in SUPPLIES {
        text.push_str(&format!("    inout {supply};\n"));
    }
    text.push_str("`endif\n\n");
    for output in &spec.outputs {
        text.push_str(&format!("    wire {};\n", state_wire(output)));
    }
    text.push('\n');
    for output in &spec.outputs {
        let mut ports = vec![state_wire(output)];
        for input in udp_inputs(spec, output) {
            ports.push(if spec.outputs.contains(&input) { state_wire(&input) } else { input });
        }
        text.push_str(&format!("    {} u_{} ({});\n", udp_name(spec, output), output.to_lowercase(), ports.join(", ")));
    }
    for output in &spec.outputs {
        text.push_str(&format!("    buf ({output}, {});\n", state_wire(output)));
    }
    text.push_str(&format!("endmodule\n`endcelldefine\n\n`default_nettype wire\n`endif // {guard}_V\n"));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec;
    use std::path::Path;

    fn load(relative: &str) -> Spec {
        spec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)).unwrap()
    }

    fn table(text: &str, primitive: &str) -> Vec<String> {
        let start = text.find(&format!("primitive {primitive} ")).unwrap();
        let body = &text[start..text[start..].find("endtable").unwrap() + start];
        body.lines().filter(|line| line.trim_end().ends_with(';') && line.contains(':')).map(|line| line.trim().to_string()).collect()
    }

    #[test]
    fn c_element_sets_clears_and_holds() {
        let text = text(&load("cells/c2_1.toml"), "cells/c2_1.toml").unwrap();
        assert_eq!(table(&text, "yamuk__c2_1_q"), ["0 0 : ? : 0;", "1 0 : ? : -;", "0 1 : ? : -;", "1 1 : ? : 1;"]);
        assert!(text.contains("    yamuk__c2_1_q u_q (q_state, A, B);\n"));
        assert!(text.contains("`ifdef USE_POWER_PINS\n    A, B, VGND, VNB, VPB, VPWR, Q\n`else\n    A, B, Q\n`endif"));
    }

    #[test]
    fn mutex_grants_go_to_x_only_where_the_race_starts() {
        let text = text(&load("cells/mutex2_1.toml"), "cells/mutex2_1.toml").unwrap();
        let rows = table(&text, "yamuk__mutex2_1_g1");
        assert_eq!(rows, ["0 ? ? : ? : 0;", "1 0 ? : ? : 1;", "1 1 0 : 0 : x;", "1 1 0 : 1 : -;", "1 1 1 : ? : -;"]);
        assert!(text.contains("    yamuk__mutex2_1_g1 u_g1 (g1_state, R1, R2, g2_state);\n"));
        assert!(text.contains("    yamuk__mutex2_1_g2 u_g2 (g2_state, R1, R2, g1_state);\n"));
    }

    #[test]
    fn merging_keeps_every_binary_row() {
        for cell in ["cells/c2_1.toml", "cells/ac2p_1.toml", "cells/mutex2_1.toml"] {
            let spec = load(cell);
            for output in &spec.outputs {
                let inputs = udp_inputs(&spec, output);
                let binary = binary_rows(&spec, output, &inputs).unwrap();
                let rows = merged(binary.clone());
                for row in &binary {
                    let matching: Vec<&Row> = rows
                        .iter()
                        .filter(|merged| merged.levels.iter().zip(&row.levels).all(|(m, b)| *m == '?' || m == b))
                        .collect();
                    assert_eq!(matching.len(), 1, "{cell} {output} {row:?}");
                    let present = *row.levels.last().unwrap();
                    let next = |r: &Row| match r.next {
                        '-' => present,
                        other => other,
                    };
                    assert_eq!(next(matching[0]), next(row), "{cell} {output} {row:?}");
                }
            }
        }
    }
}
