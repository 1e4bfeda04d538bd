//! Timing arcs of a cell, from its state functions: which input edge moves which output, and
//! under which levels of the other inputs.

use crate::measure::Edge;
use crate::spec::Spec;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Arc {
    pub input: String,
    pub input_edge: Edge,
    pub output: String,
    pub output_edge: Edge,
    /// Levels of the other inputs, in the spec's order.
    pub when: Vec<(String, bool)>,
    /// Every output state the arc starts from, each in the spec's order of outputs.
    pub from: Vec<Vec<bool>>,
}

impl Arc {
    /// The side inputs as a Liberty `when` expression, such as "B" or "!A&P".
    pub fn when_text(&self) -> String {
        self.when
            .iter()
            .map(|(net, high)| if *high { net.clone() } else { format!("!{net}") })
            .collect::<Vec<_>>()
            .join("&")
    }
}

struct Cell<'a> {
    spec: &'a Spec,
}

impl Cell<'_> {
    fn value(&self, inputs: u32, outputs: u32, net: &str) -> bool {
        if let Some(i) = self.spec.inputs.iter().position(|name| name == net) {
            return inputs >> i & 1 == 1;
        }
        let j = self.spec.outputs.iter().position(|name| name == net).expect("a state equation names inputs and outputs only");
        outputs >> j & 1 == 1
    }

    fn races_at(&self, inputs: u32, outputs: u32) -> bool {
        self.spec.races.iter().any(|race| race.starts(&|net| self.value(inputs, outputs, net)))
    }

    /// The outputs' next state, from the state functions of the new inputs and the outputs
    /// before the change.
    fn next(&self, inputs: u32, outputs: u32) -> u32 {
        let mut next = 0;
        for (j, output) in self.spec.outputs.iter().enumerate() {
            let equation = self.spec.state.iter().find(|equation| &equation.output == output).expect("every output has a state");
            if equation.function.evaluate(&|net| self.value(inputs, outputs, net)) {
                next |= 1 << j;
            }
        }
        next
    }

    /// Where the outputs settle after one input vector is applied, or None where a race starts
    /// or they do not settle within as many steps as there are output states.
    fn settle(&self, inputs: u32, outputs: u32) -> Option<u32> {
        let mut state = outputs;
        for _ in 0..=1u32 << self.spec.outputs.len() {
            if self.races_at(inputs, state) {
                return None;
            }
            let next = self.next(inputs, state);
            if next == state {
                return Some(state);
            }
            state = next;
        }
        None
    }
}

fn edge(rising: bool) -> Edge {
    if rising { Edge::Rise } else { Edge::Fall }
}

impl Cell<'_> {
    /// Rest states that one input change at a time reaches from every input low, in the order a
    /// breadth-first search first reaches them, each with the state it was reached from.
    fn reachable(&self) -> Vec<((u32, u32), (u32, u32))> {
        let Some(outputs) = self.settle(0, 0) else { return Vec::new() };
        let start = (0, outputs);
        let mut found = vec![(start, start)];
        let mut next = 0;
        while next < found.len() {
            let (state, _) = found[next];
            next += 1;
            for k in 0..self.spec.inputs.len() {
                let toggled = state.0 ^ 1 << k;
                if let Some(settled) = self.settle(toggled, state.1) {
                    if !found.iter().any(|(seen, _)| *seen == (toggled, settled)) {
                        found.push(((toggled, settled), state));
                    }
                }
            }
        }
        found
    }
}

/// Every arc of the cell: from each rest state that the cell reaches from every input low, each
/// input is toggled alone, and each output that settles at the other level gives an arc. Arcs
/// that differ only in the output state they start from are one arc with all those states.
pub fn arcs(spec: &Spec) -> Vec<Arc> {
    let cell = Cell { spec };
    let mut found: Vec<Arc> = Vec::new();
    let mut rests: Vec<(u32, u32)> = cell.reachable().into_iter().map(|(state, _)| state).collect();
    rests.sort();
    for (inputs, outputs) in rests {
        for (i, input) in spec.inputs.iter().enumerate() {
            let toggled = inputs ^ 1 << i;
            let Some(settled) = cell.settle(toggled, outputs) else { continue };
            for (j, output) in spec.outputs.iter().enumerate() {
                if (settled ^ outputs) >> j & 1 == 0 {
                    continue;
                }
                let when: Vec<(String, bool)> = spec
                    .inputs
                    .iter()
                    .enumerate()
                    .filter(|&(k, _)| k != i)
                    .map(|(k, name)| (name.clone(), inputs >> k & 1 == 1))
                    .collect();
                let from: Vec<bool> = (0..spec.outputs.len()).map(|k| outputs >> k & 1 == 1).collect();
                let arc = Arc {
                    input: input.clone(),
                    input_edge: edge(toggled >> i & 1 == 1),
                    output: output.clone(),
                    output_edge: edge(settled >> j & 1 == 1),
                    when,
                    from: vec![from.clone()],
                };
                match found.iter_mut().find(|other| {
                    other.input == arc.input
                        && other.input_edge == arc.input_edge
                        && other.output == arc.output
                        && other.output_edge == arc.output_edge
                        && other.when == arc.when
                }) {
                    Some(other) => other.from.push(from),
                    None => found.push(arc),
                }
            }
        }
    }
    found
}

/// The input vectors that bring the cell from rest with every input low to the state an arc
/// starts from, one input changed at a time, the shortest such sequence. The last vector is the
/// arc's own start: the side inputs at their levels and the arc's input before its edge.
pub fn preparation(spec: &Spec, arc: &Arc, from: &[bool]) -> Option<Vec<Vec<(String, bool)>>> {
    let cell = Cell { spec };
    let input = spec.inputs.iter().position(|name| *name == arc.input)?;
    let mut goal_inputs = 0u32;
    for (k, name) in spec.inputs.iter().enumerate() {
        let high = if k == input {
            arc.input_edge == Edge::Fall
        } else {
            arc.when.iter().find(|(net, _)| net == name).map(|(_, high)| *high)?
        };
        if high {
            goal_inputs |= 1 << k;
        }
    }
    let goal_outputs = from.iter().enumerate().fold(0u32, |word, (j, &high)| if high { word | 1 << j } else { word });

    // back from the start along the search's tree
    let reached = cell.reachable();
    let (first, _) = *reached.first()?;
    let mut at = (goal_inputs, goal_outputs);
    let mut path = vec![at];
    while at != first {
        at = reached.iter().find(|(state, _)| *state == at)?.1;
        path.push(at);
    }
    path.reverse();
    let vectors = path
        .iter()
        .map(|&(inputs, _)| spec.inputs.iter().enumerate().map(|(k, name)| (name.clone(), inputs >> k & 1 == 1)).collect())
        .collect();
    Some(vectors)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec;
    use std::path::Path;

    fn load(relative: &str) -> Spec {
        spec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)).unwrap()
    }

    fn listed(spec: &Spec) -> Vec<String> {
        let word = |edge: Edge| if edge == Edge::Rise { "rise" } else { "fall" };
        let mut lines: Vec<String> = arcs(spec)
            .iter()
            .map(|arc| format!("{} {} -> {} {} when {}", arc.input, word(arc.input_edge), arc.output, word(arc.output_edge), arc.when_text()))
            .collect();
        lines.sort();
        lines
    }

    #[test]
    fn c_element_moves_its_output_only_when_both_inputs_agree() {
        assert_eq!(
            listed(&load("cells/c2_1.toml")),
            ["A fall -> Q fall when !B", "A rise -> Q rise when B", "B fall -> Q fall when !A", "B rise -> Q rise when A"]
        );
    }

    #[test]
    fn asymmetric_c_element_falls_on_a_alone() {
        assert_eq!(
            listed(&load("cells/ac2p_1.toml")),
            ["A fall -> Q fall when !P", "A fall -> Q fall when P", "A rise -> Q rise when P", "P rise -> Q rise when A"]
        );
    }

    #[test]
    fn mutex_grants_and_hands_over_but_never_races_on_one_input() {
        assert_eq!(
            listed(&load("cells/mutex2_1.toml")),
            [
                "R1 fall -> G1 fall when !R2",
                "R1 fall -> G1 fall when R2",
                "R1 fall -> G2 rise when R2",
                "R1 rise -> G1 rise when !R2",
                "R2 fall -> G1 rise when R1",
                "R2 fall -> G2 fall when !R1",
                "R2 fall -> G2 fall when R1",
                "R2 rise -> G2 rise when !R1",
            ]
        );
        // a handover starts from the releasing grant high and the other low
        let handover = arcs(&load("cells/mutex2_1.toml"))
            .into_iter()
            .find(|arc| arc.input == "R1" && arc.output == "G2")
            .unwrap();
        assert_eq!(handover.from, [vec![true, false]]);
    }

    fn levels(vector: &[(String, bool)]) -> String {
        vector.iter().map(|(net, high)| format!("{net}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
    }

    #[test]
    fn every_arc_can_be_reached_from_all_inputs_low() {
        for cell in ["cells/c2_1.toml", "cells/ac2p_1.toml", "cells/mutex2_1.toml"] {
            let spec = load(cell);
            for arc in arcs(&spec) {
                for from in &arc.from {
                    let steps = preparation(&spec, &arc, from).unwrap_or_else(|| panic!("{cell}: {arc:?}"));
                    assert!(steps[0].iter().all(|(_, high)| !high), "{cell}: {arc:?}");
                    for pair in steps.windows(2) {
                        let changed = pair[0].iter().zip(&pair[1]).filter(|(a, b)| a != b).count();
                        assert_eq!(changed, 1, "{cell}: {arc:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn mutex_handover_is_prepared_by_granting_r1_and_then_asking_with_r2() {
        let spec = load("cells/mutex2_1.toml");
        let arc = arcs(&spec).into_iter().find(|arc| arc.input == "R1" && arc.output == "G2").unwrap();
        let steps: Vec<String> = preparation(&spec, &arc, &arc.from[0]).unwrap().iter().map(|v| levels(v)).collect();
        assert_eq!(steps, ["R1=0 R2=0", "R1=1 R2=0", "R1=1 R2=1"]);
    }

    #[test]
    fn c_element_fall_is_prepared_from_q_high() {
        let spec = load("cells/c2_1.toml");
        let arc = arcs(&spec).into_iter().find(|arc| arc.input == "A" && arc.input_edge == Edge::Fall).unwrap();
        let steps: Vec<String> = preparation(&spec, &arc, &arc.from[0]).unwrap().iter().map(|v| levels(v)).collect();
        assert_eq!(steps, ["A=0 B=0", "A=1 B=0", "A=1 B=1", "A=1 B=0"]);
    }

    #[test]
    fn an_unreachable_start_has_no_preparation() {
        let spec = load("cells/mutex2_1.toml");
        let arc = arcs(&spec).into_iter().find(|arc| arc.input == "R1" && arc.output == "G2").unwrap();
        // both grants high is no state of the mutex
        assert_eq!(preparation(&spec, &arc, &[true, true]), None);
    }

    #[test]
    fn folded_drives_have_the_arcs_of_their_function() {
        assert_eq!(listed(&load("cells/c2_4.toml")), listed(&load("cells/c2_1.toml")));
    }
}
