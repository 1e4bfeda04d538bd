//! Cell specs, their switch-level check and the netlist they describe.

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

use crate::netlist::{
    Device, Direction, NFET_MODEL, Netlist, PFET_MODEL, PREFIX, Polarity, Port,
    SPECIAL_NFET_MODEL, SUPPLIES,
};
use crate::util::format_um;

// Template sizing, nm
pub const NFET_DEFAULT_NM: i64 = crate::template::NDIFF_MAX;
pub const PFET_DEFAULT_NM: i64 = crate::template::PDIFF_MAX;
pub const NFET_BAND_NM: i64 = crate::template::NDIFF_MAX;
pub const PFET_BAND_NM: i64 = crate::template::PDIFF_MAX;
pub const LENGTH_NM: i64 = crate::template::GATE_L;
pub const GRID_NM: i64 = 5;

// Model floors at L = 0.15 µm, nm
pub const NFET_FLOOR_NM: i64 = 420;
pub const SPECIAL_NFET_FLOOR_NM: i64 = 360;
pub const PFET_FLOOR_NM: i64 = 420;

/// The largest drive, and the most fingers of one device, that the template draws. Both come
/// from c2_8, the largest cell of the plan, because the model grows with the square of the
/// device count.
pub const MAX_DRIVE: i64 = 8;
pub const MAX_FINGERS: i64 = 8;

/// Inputs plus stage nodes that the exhaustive check will take on. Every rest
/// state is settled under every input vector, so the work grows as 4^bits.
pub const MAX_CHECK_BITS: usize = 14;

/// Shown as `path:line: reason`. The line is 0 when the file cannot be read.
#[derive(Clone, Debug, PartialEq)]
pub struct SpecError {
    pub path: PathBuf,
    pub line: usize,
    pub reason: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}:{}: {}", self.path.display(), self.line, self.reason)
    }
}

impl std::error::Error for SpecError {}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub path: PathBuf,
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub state: Vec<StateEquation>,
    pub drive: i64,
    pub stages: Vec<Stage>,
    pub races: Vec<Race>,
    pub name_line: usize,
    pub outputs_line: usize,
}

/// A declared race: from a rest state whose outputs are `from`, the input vector `inputs`
/// may settle in any of the output states `to`, and in no other. The race takes the place of
/// the state functions for that start.
#[derive(Clone, Debug, PartialEq)]
pub struct Race {
    pub inputs: Vec<(String, bool)>,
    pub from: Vec<(String, bool)>,
    pub to: Vec<Vec<(String, bool)>>,
    pub line: usize,
}

impl Race {
    /// Whether the race starts where `value` gives every input and output's level.
    pub fn starts(&self, value: &dyn Fn(&str) -> bool) -> bool {
        self.inputs.iter().chain(&self.from).all(|(net, level)| value(net) == *level)
    }
}

/// One `Q = expr` line of `state`. Names in `function` are inputs or outputs,
/// and an output stands for its value before the inputs changed.
#[derive(Clone, Debug, PartialEq)]
pub struct StateEquation {
    pub output: String,
    pub function: Logic,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Logic {
    Constant(bool),
    Net(String),
    Not(Box<Logic>),
    And(Vec<Logic>),
    Or(Vec<Logic>),
}

/// Transistor topology of one network. A series chain lists its devices from
/// the stage output towards the rail.
#[derive(Clone, Debug, PartialEq)]
pub enum Network {
    Gate(String),
    Series(Vec<Network>),
    Parallel(Vec<Network>),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Width {
    pub nm: i64,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub output: String,
    /// Line of the stage's `output` key.
    pub line: usize,
    pub pull_down: Network,
    pub pull_down_line: usize,
    pub pull_up: Network,
    pub pull_up_line: usize,
    /// Node that the pull-down runs to, where it is no rail: its devices then pass that node's
    /// value. The same for the pull-up.
    pub pull_down_source: Option<String>,
    pub pull_up_source: Option<String>,
    pub nfet_w: Option<Width>,
    pub pfet_w: Option<Width>,
    /// Per gate net, for every device of this stage that it gates.
    pub widths: Vec<(String, Width)>,
}

impl Spec {
    pub fn cell_name(&self) -> String {
        format!("{PREFIX}{}", self.name)
    }

    fn error(&self, line: usize, reason: impl Into<String>) -> SpecError {
        SpecError { path: self.path.clone(), line, reason: reason.into() }
    }

    fn is_declared(&self, net: &str) -> bool {
        self.inputs.iter().any(|name| name == net) || self.stages.iter().any(|stage| stage.output == net)
    }

    /// An output may hold its value with both networks of its stage off only
    /// if its own state equation names it, as in `Q = A&B | Q&(A|B)`.
    pub fn may_hold(&self, node: &str) -> bool {
        self.state
            .iter()
            .any(|equation| equation.output == node && equation.function.names(node))
    }
}

impl Logic {
    pub fn evaluate(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Logic::Constant(constant) => *constant,
            Logic::Net(net) => value(net),
            Logic::Not(inner) => !inner.evaluate(value),
            Logic::And(terms) => terms.iter().all(|term| term.evaluate(value)),
            Logic::Or(terms) => terms.iter().any(|term| term.evaluate(value)),
        }
    }

    fn nets<'a>(&'a self, nets: &mut Vec<&'a str>) {
        match self {
            Logic::Constant(_) => {}
            Logic::Net(net) => nets.push(net),
            Logic::Not(inner) => inner.nets(nets),
            Logic::And(terms) | Logic::Or(terms) => terms.iter().for_each(|term| term.nets(nets)),
        }
    }

    pub fn names(&self, net: &str) -> bool {
        let mut nets = Vec::new();
        self.nets(&mut nets);
        nets.contains(&net)
    }
}

impl Network {
    /// Whether the network conducts, given the conduction of each device by
    /// its gate net.
    pub fn conducts(&self, device_on: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Network::Gate(gate) => device_on(gate),
            Network::Series(items) => items.iter().all(|item| item.conducts(device_on)),
            Network::Parallel(items) => items.iter().any(|item| item.conducts(device_on)),
        }
    }

    /// Gate nets in device order.
    pub fn gates(&self) -> Vec<&str> {
        match self {
            Network::Gate(gate) => vec![gate.as_str()],
            Network::Series(items) | Network::Parallel(items) => {
                items.iter().flat_map(|item| item.gates()).collect()
            }
        }
    }
}

// Loading

/// Reads and parses a spec, and checks its names and structure. The
/// switch-level check is `check`, and the devices come from `netlist`.
pub fn load(path: &Path) -> Result<Spec, SpecError> {
    let source = std::fs::read_to_string(path).map_err(|error| SpecError {
        path: path.to_path_buf(),
        line: 0,
        reason: format!("cannot read the spec: {error}"),
    })?;
    parse(path, &source)
}

/// Runs `load`, `check` and `netlist` in turn, so the caller has the netlist
/// only for a spec that passed the switch-level check.
pub fn build(path: &Path) -> Result<Netlist, SpecError> {
    let spec = load(path)?;
    check(&spec)?;
    netlist(&spec)
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    name: Spanned<String>,
    inputs: Spanned<Vec<Spanned<String>>>,
    outputs: Spanned<Vec<Spanned<String>>>,
    state: Spanned<StateField>,
    drive: Option<Spanned<i64>>,
    #[serde(default)]
    stage: Vec<Spanned<RawStage>>,
    #[serde(default)]
    race: Vec<Spanned<RawRace>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRace {
    inputs: Spanned<BTreeMap<String, Spanned<i64>>>,
    from: Spanned<BTreeMap<String, Spanned<i64>>>,
    to: Spanned<Vec<Spanned<BTreeMap<String, Spanned<i64>>>>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStage {
    output: Spanned<String>,
    pull_down: Spanned<String>,
    pull_up: Spanned<String>,
    pull_down_source: Option<Spanned<String>>,
    pull_up_source: Option<Spanned<String>>,
    nfet_w: Option<Spanned<f64>>,
    pfet_w: Option<Spanned<f64>>,
    widths: Option<BTreeMap<Spanned<String>, Spanned<f64>>>,
}

/// `state` as one string or an array of strings. The array keeps each
/// element's span, which an untagged enum would lose.
enum StateField {
    One(String),
    Many(Vec<Spanned<String>>),
}

impl<'de> Deserialize<'de> for StateField {
    fn deserialize<D: serde::Deserializer<'de>>(deserializer: D) -> Result<Self, D::Error> {
        struct Visitor;

        impl<'de> serde::de::Visitor<'de> for Visitor {
            type Value = StateField;

            fn expecting(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
                formatter.write_str("a string or an array of strings")
            }

            fn visit_str<E: serde::de::Error>(self, text: &str) -> Result<StateField, E> {
                Ok(StateField::One(text.to_string()))
            }

            fn visit_seq<A: serde::de::SeqAccess<'de>>(self, mut seq: A) -> Result<StateField, A::Error> {
                let mut lines = Vec::new();
                while let Some(line) = seq.next_element::<Spanned<String>>()? {
                    lines.push(line);
                }
                Ok(StateField::Many(lines))
            }
        }

        deserializer.deserialize_any(Visitor)
    }
}

fn line_at(source: &str, offset: usize) -> usize {
    let offset = offset.min(source.len());
    1 + source.as_bytes()[..offset].iter().filter(|&&byte| byte == b'\n').count()
}

fn is_identifier(name: &str) -> bool {
    let mut characters = name.chars();
    matches!(characters.next(), Some(first) if first.is_ascii_alphabetic() || first == '_')
        && characters.all(|character| character.is_ascii_alphanumeric() || character == '_')
}

/// Parses spec text. `path` only labels errors.
pub fn parse(path: &Path, source: &str) -> Result<Spec, SpecError> {
    let error = |line: usize, reason: String| SpecError { path: path.to_path_buf(), line, reason };
    let line_of = |span: std::ops::Range<usize>| line_at(source, span.start);

    let raw: RawSpec = toml::from_str(source).map_err(|parse_error| {
        let line = parse_error.span().map_or(1, line_of);
        let reason = parse_error.message().trim().replace('\n', ", ");
        error(line, reason)
    })?;

    // Cell name
    let name_line = line_of(raw.name.span());
    let name = raw.name.into_inner();
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(error(name_line, format!("cell name \"{name}\" must be letters, digits and _")));
    }

    // Ports
    let mut declared: HashMap<String, usize> = HashMap::new();
    let mut port_list = |list: Spanned<Vec<Spanned<String>>>, kind: &str| {
        let list_line = line_of(list.span());
        let list = list.into_inner();
        if list.is_empty() {
            return Err(error(list_line, format!("{kind}s must name at least one net")));
        }
        let mut names = Vec::new();
        for entry in list {
            let line = line_of(entry.span());
            let net = entry.into_inner();
            if !is_identifier(&net) {
                return Err(error(line, format!("{kind} \"{net}\" is not a net name")));
            }
            if SUPPLIES.contains(&net.as_str()) {
                return Err(error(line, format!("{kind} {net} is a supply name")));
            }
            if let Some(first) = declared.insert(net.clone(), line) {
                return Err(error(line, format!("{net} is already declared on line {first}")));
            }
            names.push(net);
        }
        Ok((names, list_line))
    };
    let (inputs, _) = port_list(raw.inputs, "input")?;
    let (outputs, outputs_line) = port_list(raw.outputs, "output")?;

    // Drive
    let drive = match raw.drive {
        Some(drive) => {
            let line = line_of(drive.span());
            let drive = drive.into_inner();
            if drive < 1 {
                return Err(error(line, format!("drive {drive} must be 1 or more")));
            }
            if drive > MAX_DRIVE {
                return Err(error(line, format!("drive {drive} is over {MAX_DRIVE}, the largest drive the template draws")));
            }
            drive
        }
        None => 1,
    };

    // Stages
    if raw.stage.is_empty() {
        return Err(error(1, "the spec has no [[stage]]".to_string()));
    }
    let mut stages: Vec<Stage> = Vec::new();
    let mut sources: Vec<(String, &str, String, usize)> = Vec::new();
    for raw_stage in raw.stage {
        let raw_stage = raw_stage.into_inner();
        let line = line_of(raw_stage.output.span());
        let output = raw_stage.output.into_inner();
        if !is_identifier(&output) {
            return Err(error(line, format!("stage output \"{output}\" is not a net name")));
        }
        if SUPPLIES.contains(&output.as_str()) {
            return Err(error(line, format!("stage output {output} is a supply name")));
        }
        if inputs.contains(&output) {
            return Err(error(line, format!("stage output {output} is an input")));
        }
        if let Some(other) = stages.iter().find(|stage| stage.output == output) {
            return Err(error(
                line,
                format!("node {output} is already driven by the stage on line {}", other.line),
            ));
        }

        let network = |text: Spanned<String>, key: &str| {
            let network_line = line_of(text.span());
            parse_network(text.get_ref())
                .map(|network| (network, network_line))
                .map_err(|problem| error(network_line, format!("{key} of stage {output}: {problem}")))
        };
        let (pull_down, pull_down_line) = network(raw_stage.pull_down, "pull_down")?;
        let (pull_up, pull_up_line) = network(raw_stage.pull_up, "pull_up")?;
        for (source, key) in [(&raw_stage.pull_down_source, "pull_down_source"), (&raw_stage.pull_up_source, "pull_up_source")] {
            if let Some(source) = source {
                sources.push((output.clone(), key, source.get_ref().clone(), line_of(source.span())));
            }
        }
        let pull_down_source = raw_stage.pull_down_source.map(Spanned::into_inner);
        let pull_up_source = raw_stage.pull_up_source.map(Spanned::into_inner);

        let width = |value: Spanned<f64>, key: &str| {
            let width_line = line_of(value.span());
            to_nm(*value.get_ref())
                .map(|nm| Width { nm, line: width_line })
                .map_err(|problem| error(width_line, format!("{key} of stage {output}: {problem}")))
        };
        let nfet_w = raw_stage.nfet_w.map(|value| width(value, "nfet_w")).transpose()?;
        let pfet_w = raw_stage.pfet_w.map(|value| width(value, "pfet_w")).transpose()?;
        let mut widths = Vec::new();
        for (gate, value) in raw_stage.widths.unwrap_or_default() {
            let gate_line = line_of(gate.span());
            let gate = gate.into_inner();
            let gated = pull_down.gates().contains(&gate.as_str()) || pull_up.gates().contains(&gate.as_str());
            if !gated {
                return Err(error(gate_line, format!("widths names {gate}, which gates no device of stage {output}")));
            }
            widths.push((gate.clone(), width(value, &format!("widths.{gate}"))?));
        }

        stages.push(Stage {
            output,
            line,
            pull_down,
            pull_down_line,
            pull_up,
            pull_up_line,
            pull_down_source,
            pull_up_source,
            nfet_w,
            pfet_w,
            widths,
        });
    }

    // Every output needs a stage
    for output in &outputs {
        if !stages.iter().any(|stage| &stage.output == output) {
            return Err(error(outputs_line, format!("undriven node {output}: no stage drives it")));
        }
    }

    // Gate nets and pass-device sources
    let known = |net: &str| inputs.iter().any(|input| input == net) || stages.iter().any(|stage| stage.output == net);
    for (output, key, source, line) in &sources {
        if SUPPLIES.contains(&source.as_str()) {
            return Err(error(*line, format!("{key} of stage {output} is the supply {source}; a network runs to its rail without the key")));
        }
        if source == output {
            return Err(error(*line, format!("{key} of stage {output} is the stage's own output")));
        }
        if !known(source) {
            return Err(error(*line, format!("undriven node {source}: the {key} of stage {output} names it, but it is no input and no stage drives it")));
        }
    }
    for stage in &stages {
        for (network, key, network_line) in [
            (&stage.pull_down, "pull_down", stage.pull_down_line),
            (&stage.pull_up, "pull_up", stage.pull_up_line),
        ] {
            if let Some(gate) = network.gates().into_iter().find(|gate| !known(gate)) {
                return Err(error(network_line, format!("unknown net {gate} in {key} of stage {}", stage.output)));
            }
        }
    }
    let gates_something = |net: &str| {
        stages.iter().any(|stage| {
            stage.pull_down.gates().contains(&net)
                || stage.pull_up.gates().contains(&net)
                || stage.pull_down_source.as_deref() == Some(net)
                || stage.pull_up_source.as_deref() == Some(net)
        })
    };
    for input in &inputs {
        if !gates_something(input) {
            return Err(error(declared[input], format!("input {input} gates no device")));
        }
    }
    for stage in &stages {
        if !outputs.contains(&stage.output) && !gates_something(&stage.output) {
            return Err(error(
                stage.line,
                format!("node {} is neither an output nor the gate or source of any device", stage.output),
            ));
        }
    }

    // State equations
    let state_line = line_of(raw.state.span());
    let state_lines = match raw.state.into_inner() {
        StateField::One(text) => vec![(text, state_line)],
        StateField::Many(lines) => lines
            .into_iter()
            .map(|text| (text.get_ref().clone(), line_of(text.span())))
            .collect(),
    };
    let mut state: Vec<StateEquation> = Vec::new();
    for (text, line) in state_lines {
        let equation = parse_state(&text).map_err(|problem| error(line, format!("state \"{text}\": {problem}")))?;
        if !outputs.contains(&equation.0) {
            return Err(error(line, format!("state gives {}, which is not an output", equation.0)));
        }
        if state.iter().any(|other| other.output == equation.0) {
            return Err(error(line, format!("state gives {} twice", equation.0)));
        }
        let mut nets = Vec::new();
        equation.1.nets(&mut nets);
        for net in nets {
            if !inputs.iter().any(|input| input == net) && !outputs.iter().any(|output| output == net) {
                let reason = if known(net) {
                    format!("state of {} names {net}, which is neither an input nor an output", equation.0)
                } else {
                    format!("unknown net {net} in state of {}", equation.0)
                };
                return Err(error(line, reason));
            }
        }
        state.push(StateEquation { output: equation.0, function: equation.1, line });
    }
    for output in &outputs {
        if !state.iter().any(|equation| &equation.output == output) {
            return Err(error(state_line, format!("state gives no function for output {output}")));
        }
    }

    // Races
    let mut races: Vec<Race> = Vec::new();
    for raw_race in raw.race {
        let line = line_of(raw_race.span());
        let raw_race = raw_race.into_inner();
        let vector = |map: BTreeMap<String, Spanned<i64>>, names: &[String], key: &str| {
            let mut values = Vec::new();
            for (net, value) in map {
                let value_line = line_of(value.span());
                if !names.contains(&net) {
                    return Err(error(value_line, format!("{key} of the race names {net}, which is not one of {}", names.join(", "))));
                }
                let value = match value.into_inner() {
                    0 => false,
                    1 => true,
                    other => return Err(error(value_line, format!("{key} of the race gives {net} = {other}, not 0 or 1"))),
                };
                values.push((net, value));
            }
            if let Some(missing) = names.iter().find(|name| !values.iter().any(|(net, _)| net == *name)) {
                return Err(error(line, format!("{key} of the race gives no value for {missing}")));
            }
            values.sort_by_key(|(net, _)| names.iter().position(|name| name == net));
            Ok(values)
        };
        let race_inputs = vector(raw_race.inputs.into_inner(), &inputs, "inputs")?;
        let from = vector(raw_race.from.into_inner(), &outputs, "from")?;
        let to_line = line_of(raw_race.to.span());
        let mut to: Vec<Vec<(String, bool)>> = Vec::new();
        for outcome in raw_race.to.into_inner() {
            let outcome = vector(outcome.into_inner(), &outputs, "to")?;
            if to.contains(&outcome) {
                return Err(error(to_line, format!("to of the race lists {} twice", describe_vector(&outcome))));
            }
            to.push(outcome);
        }
        if to.len() < 2 {
            return Err(error(to_line, "to of the race must list at least two outcomes, or it is no race".to_string()));
        }
        if let Some(other) = races.iter().find(|other| other.inputs == race_inputs && other.from == from) {
            return Err(error(line, format!("the race on line {} already starts from {} under {}", other.line, describe_vector(&from), describe_vector(&race_inputs))));
        }
        races.push(Race { inputs: race_inputs, from, to, line });
    }

    Ok(Spec {
        path: path.to_path_buf(),
        name,
        inputs,
        outputs,
        state,
        drive,
        stages,
        races,
        name_line,
        outputs_line,
    })
}

fn describe_vector(values: &[(String, bool)]) -> String {
    values
        .iter()
        .map(|(net, value)| format!("{net}={}", u8::from(*value)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Converts a width in µm to nm, on the 5 nm grid.
fn to_nm(um: f64) -> Result<i64, String> {
    let nm = um * 1000.0;
    let rounded = nm.round();
    if !nm.is_finite() || rounded <= 0.0 {
        return Err(format!("width {um} um must be positive"));
    }
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % GRID_NM != 0 {
        return Err(format!("width {um} um is off the {GRID_NM} nm grid"));
    }
    Ok(rounded as i64)
}

// Expressions

struct Scanner<'a> {
    text: &'a str,
    position: usize,
}

impl<'a> Scanner<'a> {
    fn new(text: &'a str) -> Self {
        Scanner { text, position: 0 }
    }

    fn skip_space(&mut self) {
        while self.text[self.position..].starts_with(char::is_whitespace) {
            self.position += self.text[self.position..].chars().next().map_or(1, char::len_utf8);
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip_space();
        self.text[self.position..].chars().next()
    }

    fn eat(&mut self, symbol: char) -> bool {
        if self.peek() == Some(symbol) {
            self.position += symbol.len_utf8();
            true
        } else {
            false
        }
    }

    fn name(&mut self) -> Result<String, String> {
        self.skip_space();
        let rest = &self.text[self.position..];
        let length = rest
            .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
            .unwrap_or(rest.len());
        if length == 0 {
            return Err(match rest.chars().next() {
                Some(other) => format!("expected a net name at '{other}'"),
                None => "expected a net name at the end".to_string(),
            });
        }
        self.position += length;
        Ok(rest[..length].to_string())
    }

    fn finish(&mut self) -> Result<(), String> {
        match self.peek() {
            None => Ok(()),
            Some(other) => Err(format!("unexpected '{other}'")),
        }
    }
}

pub fn parse_network(text: &str) -> Result<Network, String> {
    fn parallel(scanner: &mut Scanner) -> Result<Network, String> {
        let mut items = vec![series(scanner)?];
        while scanner.eat('+') {
            items.push(series(scanner)?);
        }
        Ok(join(items, false))
    }

    fn series(scanner: &mut Scanner) -> Result<Network, String> {
        let mut items = vec![factor(scanner)?];
        while scanner.eat('*') {
            items.push(factor(scanner)?);
        }
        Ok(join(items, true))
    }

    fn factor(scanner: &mut Scanner) -> Result<Network, String> {
        if scanner.eat('(') {
            let inner = parallel(scanner)?;
            if !scanner.eat(')') {
                return Err("missing ')'".to_string());
            }
            return Ok(inner);
        }
        let name = scanner.name()?;
        if !is_identifier(&name) {
            return Err(format!("\"{name}\" is not a net name"));
        }
        Ok(Network::Gate(name))
    }

    // Flatten A*(B*C) into one chain and A+(B+C) into one group
    fn join(items: Vec<Network>, series: bool) -> Network {
        if items.len() == 1 {
            return items.into_iter().next().unwrap();
        }
        let mut flat = Vec::new();
        for item in items {
            match item {
                Network::Series(inner) if series => flat.extend(inner),
                Network::Parallel(inner) if !series => flat.extend(inner),
                other => flat.push(other),
            }
        }
        if series { Network::Series(flat) } else { Network::Parallel(flat) }
    }

    let mut scanner = Scanner::new(text);
    let network = parallel(&mut scanner)?;
    scanner.finish()?;
    Ok(network)
}

/// Parses `Q = expr` with `!`, `&`, `|`, parentheses, 0 and 1.
pub fn parse_state(text: &str) -> Result<(String, Logic), String> {
    fn or(scanner: &mut Scanner) -> Result<Logic, String> {
        let mut terms = vec![and(scanner)?];
        while scanner.eat('|') {
            terms.push(and(scanner)?);
        }
        Ok(if terms.len() == 1 { terms.pop().unwrap() } else { Logic::Or(terms) })
    }

    fn and(scanner: &mut Scanner) -> Result<Logic, String> {
        let mut terms = vec![not(scanner)?];
        while scanner.eat('&') {
            terms.push(not(scanner)?);
        }
        Ok(if terms.len() == 1 { terms.pop().unwrap() } else { Logic::And(terms) })
    }

    fn not(scanner: &mut Scanner) -> Result<Logic, String> {
        if scanner.eat('!') {
            return Ok(Logic::Not(Box::new(not(scanner)?)));
        }
        if scanner.eat('(') {
            let inner = or(scanner)?;
            if !scanner.eat(')') {
                return Err("missing ')'".to_string());
            }
            return Ok(inner);
        }
        let name = scanner.name()?;
        match name.as_str() {
            "0" => Ok(Logic::Constant(false)),
            "1" => Ok(Logic::Constant(true)),
            _ if is_identifier(&name) => Ok(Logic::Net(name)),
            _ => Err(format!("\"{name}\" is not a net name")),
        }
    }

    let mut scanner = Scanner::new(text);
    let output = scanner.name()?;
    if !is_identifier(&output) {
        return Err(format!("\"{output}\" is not a net name"));
    }
    if !scanner.eat('=') {
        return Err("expected '=' after the output".to_string());
    }
    let function = or(&mut scanner)?;
    scanner.finish()?;
    Ok((output, function))
}

// Switch-level check

#[derive(Clone, Copy, Debug, PartialEq)]
enum Drive {
    Off,
    High,
    Low,
    Fight,
}

/// Nets of the check as bits of one word: the inputs from bit 0 in spec order,
/// then the stage nodes in stage order.
struct SwitchModel<'a> {
    spec: &'a Spec,
    index: HashMap<&'a str, usize>,
    holds: Vec<bool>,
}

impl<'a> SwitchModel<'a> {
    fn new(spec: &'a Spec) -> Self {
        let mut index = HashMap::new();
        for (bit, input) in spec.inputs.iter().enumerate() {
            index.insert(input.as_str(), bit);
        }
        for (number, stage) in spec.stages.iter().enumerate() {
            index.insert(stage.output.as_str(), spec.inputs.len() + number);
        }
        let holds = spec.stages.iter().map(|stage| spec.may_hold(&stage.output)).collect();
        SwitchModel { spec, index, holds }
    }

    fn value(&self, word: u32, net: &str) -> bool {
        word >> self.index[net] & 1 == 1
    }

    fn stage_bit(&self, stage: usize) -> u32 {
        1 << (self.spec.inputs.len() + stage)
    }

    fn drive(&self, word: u32, stage: &Stage) -> Drive {
        let down = stage.pull_down.conducts(&|gate| self.value(word, gate));
        let up = stage.pull_up.conducts(&|gate| !self.value(word, gate));
        let down_value = stage.pull_down_source.as_deref().is_some_and(|node| self.value(word, node));
        let up_value = stage.pull_up_source.as_deref().is_none_or(|node| self.value(word, node));
        let level = |high: bool| if high { Drive::High } else { Drive::Low };
        match (up, down) {
            (true, true) if up_value == down_value => level(up_value),
            (true, true) => Drive::Fight,
            (true, false) => level(up_value),
            (false, true) => level(down_value),
            (false, false) => Drive::Off,
        }
    }

    fn describe(&self, word: u32, nets: &[String]) -> String {
        nets.iter()
            .map(|net| format!("{net}={}", u8::from(self.value(word, net))))
            .collect::<Vec<_>>()
            .join(" ")
    }

    fn describe_nodes(&self, word: u32) -> String {
        let nodes: Vec<String> = self.spec.stages.iter().map(|stage| stage.output.clone()).collect();
        self.describe(word, &nodes)
    }

    /// States the cell can rest in under some input vector: no stage fights,
    /// and every node sits at the value its stage drives, or holds.
    fn rest_states(&self) -> BTreeSet<u32> {
        let input_count = self.spec.inputs.len();
        let mut rest = BTreeSet::new();
        for inputs in 0..1u32 << input_count {
            for nodes in 0..1u32 << self.spec.stages.len() {
                let word = inputs | nodes << input_count;
                let resting = self.spec.stages.iter().enumerate().all(|(number, stage)| {
                    let high = word & self.stage_bit(number) != 0;
                    match self.drive(word, stage) {
                        Drive::Off => self.holds[number],
                        Drive::High => high,
                        Drive::Low => !high,
                        Drive::Fight => false,
                    }
                });
                if resting {
                    rest.insert(word & !((1 << input_count) - 1));
                }
            }
        }
        rest
    }

    /// Every state in which the nodes can come to rest from `start`, firing
    /// one excited stage at a time in every order.
    fn settle(&self, start: u32) -> Result<Vec<u32>, SpecError> {
        #[derive(PartialEq)]
        enum Mark {
            Open,
            Done,
        }

        let spec = self.spec;
        let mut marks: HashMap<u32, Mark> = HashMap::new();
        let mut settled = Vec::new();
        let mut path: Vec<(u32, Vec<u32>)> = Vec::new();

        let mut enter = |word: u32, marks: &mut HashMap<u32, Mark>, path: &mut Vec<(u32, Vec<u32>)>| {
            let mut next = Vec::new();
            for (number, stage) in spec.stages.iter().enumerate() {
                let bit = self.stage_bit(number);
                let high = word & bit != 0;
                match self.drive(word, stage) {
                    Drive::Fight => {
                        return Err(spec.error(
                            stage.line,
                            format!(
                                "both networks of stage {} conduct for {} with {}",
                                stage.output,
                                self.describe(word, &spec.inputs),
                                self.describe_nodes(word)
                            ),
                        ));
                    }
                    Drive::High if !high => next.push(word | bit),
                    Drive::Low if high => next.push(word & !bit),
                    _ => {}
                }
            }
            if next.is_empty() {
                for (number, stage) in spec.stages.iter().enumerate() {
                    if self.drive(word, stage) == Drive::Off && !self.holds[number] {
                        return Err(spec.error(
                            stage.line,
                            format!(
                                "undriven node {}: neither network of its stage conducts for {} with {}",
                                stage.output,
                                self.describe(word, &spec.inputs),
                                self.describe_nodes(word)
                            ),
                        ));
                    }
                }
                settled.push(word);
            }
            marks.insert(word, Mark::Open);
            path.push((word, next));
            Ok(())
        };

        enter(start, &mut marks, &mut path)?;
        while let Some((word, next)) = path.last_mut() {
            let word = *word;
            match next.pop() {
                None => {
                    marks.insert(word, Mark::Done);
                    path.pop();
                }
                Some(successor) => match marks.get(&successor) {
                    Some(Mark::Done) => {}
                    Some(Mark::Open) => {
                        let changed = successor ^ word;
                        let stage = &spec.stages[changed.trailing_zeros() as usize - spec.inputs.len()];
                        return Err(spec.error(
                            stage.line,
                            format!(
                                "node {} can oscillate for {} from {}",
                                stage.output,
                                self.describe(start, &spec.inputs),
                                self.describe_nodes(start)
                            ),
                        ));
                    }
                    None => enter(successor, &mut marks, &mut path)?,
                },
            }
        }
        Ok(settled)
    }
}

/// Checks the stages at switch level against `state`.
///
/// Every input and every stage node is a bit of the check. The cell rests in
/// a state where no stage fights and every node either sits at the value its
/// stage drives or is allowed to hold (see below). From every such rest state
/// each input vector is applied at once, and the nodes settle by firing one
/// excited stage at a time, in every possible order. The spec passes when, for
/// every rest state and input vector:
///
/// * no reachable state has both networks of a stage conducting,
/// * no firing order can come back to a state it already passed (oscillation),
/// * every state it can settle in has each output equal to its state function
///   of the new inputs and the outputs before the change,
/// * in every state it can settle in, each node is driven by one of its
///   networks, unless it may hold.
///
/// A network with a named source passes that node's value when it conducts,
/// and two conducting networks of a stage fight only where they pass different
/// values. Where a declared race starts (its input vector, applied to a rest
/// state with its outputs), the settled states take the place of the state
/// functions: each must be one of the race's outcomes, and each outcome must be
/// reached by some firing order.
///
/// Only an output whose own state equation names it may hold, because a
/// handshake cell can idle in any state for as long as its environment likes,
/// and charge left on an inner node with no conducting network leaks away.
/// An inner node must therefore be driven by a static stage in every settled
/// state, as SN of the C-element is by its majority core. While nodes are
/// still settling, a node with both networks off keeps its value.
pub fn check(spec: &Spec) -> Result<(), SpecError> {
    let bits = spec.inputs.len() + spec.stages.len();
    if bits > MAX_CHECK_BITS {
        return Err(spec.error(
            spec.name_line,
            format!("{bits} inputs and stage nodes are too many for the exhaustive check (at most {MAX_CHECK_BITS})"),
        ));
    }

    let model = SwitchModel::new(spec);
    let rest = model.rest_states();
    if rest.is_empty() {
        return Err(spec.error(spec.stages[0].line, "the stages have no stable state for any input vector"));
    }

    // Settle every rest state under every input vector
    let mut outcomes = Vec::new();
    for &nodes in &rest {
        for inputs in 0..1u32 << spec.inputs.len() {
            let start = nodes | inputs;
            outcomes.push((start, model.settle(start)?));
        }
    }

    // Declared races take the place of the state functions at their starts
    let matches = |word: u32, values: &[(String, bool)]| values.iter().all(|(net, value)| model.value(word, net) == *value);
    let mut reached: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); spec.races.len()];
    let mut started = vec![false; spec.races.len()];
    for (start, settled) in &outcomes {
        let Some(number) = spec.races.iter().position(|race| race.starts(&|net| model.value(*start, net))) else {
            continue;
        };
        let race = &spec.races[number];
        started[number] = true;
        for &word in settled {
            match race.to.iter().position(|outcome| matches(word, outcome)) {
                Some(outcome) => {
                    reached[number].insert(outcome);
                }
                None => {
                    return Err(spec.error(
                        race.line,
                        format!(
                            "{} is reached for {} from {}, which the race does not declare",
                            model.describe(word, &spec.outputs),
                            model.describe(*start, &spec.inputs),
                            model.describe(*start, &spec.outputs)
                        ),
                    ));
                }
            }
        }
    }
    for (number, race) in spec.races.iter().enumerate() {
        if !started[number] {
            return Err(spec.error(
                race.line,
                format!("the race starts from {}, which is no rest state of the cell", describe_vector(&race.from)),
            ));
        }
        if let Some(outcome) = (0..race.to.len()).find(|outcome| !reached[number].contains(outcome)) {
            return Err(spec.error(
                race.line,
                format!(
                    "the race declares {} for {} from {}, which no firing order reaches",
                    describe_vector(&race.to[outcome]),
                    describe_vector(&race.inputs),
                    describe_vector(&race.from)
                ),
            ));
        }
    }

    // Compare with the state functions
    for (start, settled) in outcomes {
        if spec.races.iter().any(|race| race.starts(&|net| model.value(start, net))) {
            continue;
        }
        for equation in &spec.state {
            let expected = equation.function.evaluate(&|net| model.value(start, net));
            for &word in &settled {
                let got = model.value(word, &equation.output);
                if got != expected {
                    return Err(spec.error(
                        equation.line,
                        format!(
                            "{} settles to {} for {} from {}, but the state function gives {}",
                            equation.output,
                            u8::from(got),
                            model.describe(start, &spec.inputs),
                            model.describe(start, &spec.outputs),
                            u8::from(expected)
                        ),
                    ));
                }
            }
        }
    }
    Ok(())
}

// Netlist

struct Placed {
    gate: String,
    drain: String,
    source: String,
}

fn place(network: &Network, output_end: &str, rail_end: &str, next_node: &mut dyn FnMut() -> String, placed: &mut Vec<Placed>) {
    match network {
        Network::Gate(gate) => placed.push(Placed {
            gate: gate.clone(),
            drain: output_end.to_string(),
            source: rail_end.to_string(),
        }),
        Network::Parallel(items) => {
            for item in items {
                place(item, output_end, rail_end, next_node, placed);
            }
        }
        Network::Series(items) => {
            let mut upper = output_end.to_string();
            for (position, item) in items.iter().enumerate() {
                let lower = if position + 1 == items.len() { rail_end.to_string() } else { next_node() };
                place(item, &upper, &lower, next_node, placed);
                upper = lower;
            }
        }
    }
}

/// Builds the devices of a spec. Stages are taken in order, the pull-down
/// before the pull-up, and devices in expression order, numbered MN0, MN1...
/// and MP0, MP1... Fingers of a folded device are MN3_0, MN3_1... Inner nodes
/// of a stage are SN_n0, SN_n1... in the pull-down of stage SN and SN_p0...
/// in its pull-up. Every stage that drives an output is scaled by `drive`.
pub fn netlist(spec: &Spec) -> Result<Netlist, SpecError> {
    let mut ports: Vec<Port> = spec
        .inputs
        .iter()
        .map(|name| Port { name: name.clone(), direction: Direction::Input })
        .collect();
    ports.extend(SUPPLIES.iter().map(|name| Port { name: name.to_string(), direction: Direction::Supply }));
    ports.extend(spec.outputs.iter().map(|name| Port { name: name.clone(), direction: Direction::Output }));

    let mut devices = Vec::new();
    let mut counts = [0usize; 2];
    for stage in &spec.stages {
        let scale = if spec.outputs.contains(&stage.output) { spec.drive } else { 1 };
        for polarity in [Polarity::N, Polarity::P] {
            let (network, rail, bulk, letter, default, stage_width) = match polarity {
                Polarity::N => (&stage.pull_down, stage.pull_down_source.as_deref().unwrap_or("VGND"), "VNB", 'n', NFET_DEFAULT_NM, stage.nfet_w),
                Polarity::P => (&stage.pull_up, stage.pull_up_source.as_deref().unwrap_or("VPWR"), "VPB", 'p', PFET_DEFAULT_NM, stage.pfet_w),
            };

            let mut inner_nodes: Vec<String> = Vec::new();
            let mut next_node = || {
                let node = format!("{}_{letter}{}", stage.output, inner_nodes.len());
                inner_nodes.push(node.clone());
                node
            };
            let mut placed = Vec::new();
            place(network, &stage.output, rail, &mut next_node, &mut placed);
            if let Some(clash) = inner_nodes.iter().find(|node| spec.is_declared(node)) {
                return Err(spec.error(
                    stage.line,
                    format!("inner node {clash} of stage {} has the name of a declared net", stage.output),
                ));
            }

            for device in placed {
                let counter = &mut counts[polarity as usize];
                let name = format!("M{}{}", letter.to_ascii_uppercase(), *counter);
                *counter += 1;

                let (width_nm, line) = match stage.widths.iter().find(|(gate, _)| *gate == device.gate) {
                    Some((_, width)) => (width.nm, width.line),
                    None => stage_width.map_or((default, stage.line), |width| (width.nm, width.line)),
                };
                let width_nm = width_nm.saturating_mul(scale);
                let (band, floor) = match polarity {
                    Polarity::N => (NFET_BAND_NM, SPECIAL_NFET_FLOOR_NM),
                    Polarity::P => (PFET_BAND_NM, PFET_FLOOR_NM),
                };
                let fingers = width_nm / band + i64::from(width_nm % band != 0);

                let kind = if polarity == Polarity::N { "nfet" } else { "pfet" };
                if fingers > MAX_FINGERS {
                    return Err(spec.error(
                        line,
                        format!(
                            "{kind} {name} (stage {}, gate {}) folds into {fingers} fingers, over the {MAX_FINGERS} that the template draws",
                            stage.output, device.gate
                        ),
                    ));
                }
                let finger_nm = width_nm / fingers / GRID_NM * GRID_NM;
                if finger_nm < floor {
                    let size = if fingers == 1 {
                        format!("is {} um wide", format_um(finger_nm))
                    } else {
                        format!("folds into {fingers} fingers of {} um", format_um(finger_nm))
                    };
                    return Err(spec.error(
                        line,
                        format!(
                            "{kind} {name} (stage {}, gate {}) {size}, under the {} um floor",
                            stage.output,
                            device.gate,
                            format_um(floor)
                        ),
                    ));
                }
                let model = match polarity {
                    Polarity::N if finger_nm < NFET_FLOOR_NM => SPECIAL_NFET_MODEL,
                    Polarity::N => NFET_MODEL,
                    Polarity::P => PFET_MODEL,
                };

                for finger in 0..fingers {
                    devices.push(Device {
                        name: if fingers == 1 { name.clone() } else { format!("{name}_{finger}") },
                        polarity,
                        model: model.to_string(),
                        drain: device.drain.clone(),
                        gate: device.gate.clone(),
                        source: device.source.clone(),
                        bulk: bulk.to_string(),
                        w_nm: finger_nm,
                        l_nm: LENGTH_NM,
                    });
                }
            }
        }
    }

    Ok(Netlist { cell: spec.cell_name(), ports, devices })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn network_precedence_and_flattening() {
        let network = parse_network("A*B + Q*(A + B)").unwrap();
        let gate = |name: &str| Network::Gate(name.to_string());
        assert_eq!(
            network,
            Network::Parallel(vec![
                Network::Series(vec![gate("A"), gate("B")]),
                Network::Series(vec![gate("Q"), Network::Parallel(vec![gate("A"), gate("B")])]),
            ])
        );
        assert_eq!(parse_network("A*(B*C)").unwrap(), parse_network("A*B*C").unwrap());
    }

    #[test]
    fn garbled_networks_fail() {
        for text in ["", "A*", "A+*B", "(A*B", "A*B)", "A B", "A & B", "2A"] {
            assert!(parse_network(text).is_err(), "{text:?} parsed");
        }
    }

    #[test]
    fn state_parsing() {
        let (output, function) = parse_state("Q = A&B | Q&(A|B)").unwrap();
        assert_eq!(output, "Q");
        let majority = |a: bool, b: bool, q: bool| {
            function.evaluate(&|net| match net {
                "A" => a,
                "B" => b,
                _ => q,
            })
        };
        assert!(majority(true, true, false));
        assert!(!majority(true, false, false));
        assert!(majority(false, true, true));
        assert_eq!(parse_state("Y = !A & 1").unwrap().1, Logic::And(vec![
            Logic::Not(Box::new(Logic::Net("A".to_string()))),
            Logic::Constant(true),
        ]));
        for text in ["Q", "Q =", "= A", "Q = A &", "Q = (A", "Q = A B", "Q = A * B"] {
            assert!(parse_state(text).is_err(), "{text:?} parsed");
        }
    }

    #[test]
    fn widths_convert_on_grid() {
        assert_eq!(to_nm(0.65), Ok(650));
        assert_eq!(to_nm(0.355), Ok(355));
        assert!(to_nm(0.4213).is_err());
        assert!(to_nm(0.0).is_err());
        assert!(to_nm(-0.42).is_err());
    }
}
