//! CDL in the form of the kit's sky130_fd_sc_hd.cdl, and netlist comparison.

use std::collections::{BTreeMap, HashMap};
use std::io;
use std::path::Path;

use crate::netlist::{Device, Direction, Netlist, Polarity, Port, SUPPLIES};
use crate::util::{format_um, write_atomic};

// Writing

/// The CDL text of one cell. The first line is a comment because SPICE reads
/// the first line of a deck as its title.
pub fn to_cdl(netlist: &Netlist) -> String {
    let port_names: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
    let pin_info: Vec<String> = netlist
        .ports
        .iter()
        .map(|port| {
            let letter = match port.direction {
                Direction::Output => 'O',
                Direction::Input | Direction::Supply => 'I',
            };
            format!("{}:{letter}", port.name)
        })
        .collect();

    let mut text = format!("* {}\n", netlist.cell);
    text += &format!(".SUBCKT {} {}\n", netlist.cell, port_names.join(" "));
    text += &format!("*.PININFO {}\n", pin_info.join(" "));
    for device in &netlist.devices {
        text += &format!(
            "M{} {} {} {} {} {} w={} l={}\n",
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.model,
            format_um(device.w_nm),
            format_um(device.l_nm)
        );
    }
    text += &format!(".ENDS {}\n", netlist.cell);
    text
}

pub fn write(path: &Path, netlist: &Netlist) -> io::Result<()> {
    write_atomic(path, to_cdl(netlist).as_bytes())
}

// Reading

/// Reads one .SUBCKT with M devices, enough for the files `to_cdl` writes and
/// hand-written references in the same form. Errors name the line.
pub fn parse(text: &str) -> Result<Netlist, String> {
    // Join continuation lines, keeping the first line number
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest);
                }
                None => return Err(format!("line {}: continuation with nothing to continue", number + 1)),
            }
        } else {
            lines.push((number + 1, line.to_string()));
        }
    }

    let mut cell: Option<String> = None;
    let mut ports: Vec<Port> = Vec::new();
    let mut devices: Vec<Device> = Vec::new();
    let mut open = false;
    let mut closed = false;
    for (number, line) in lines {
        let error = |reason: String| format!("line {number}: {reason}");
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&first) = words.first() else { continue };
        let keyword = first.to_ascii_uppercase();

        if keyword == "*.PININFO" {
            if !open {
                return Err(error("*.PININFO outside a .SUBCKT".to_string()));
            }
            for pin in &words[1..] {
                let (name, letter) = pin.split_once(':').ok_or_else(|| error(format!("bad pin \"{pin}\"")))?;
                let port = ports
                    .iter_mut()
                    .find(|port| port.name == name)
                    .ok_or_else(|| error(format!("*.PININFO names {name}, which is not a port")))?;
                if port.direction != Direction::Supply {
                    port.direction = match letter.to_ascii_uppercase().as_str() {
                        "I" => Direction::Input,
                        "O" => Direction::Output,
                        _ => return Err(error(format!("pin {name} has direction {letter}, not I or O"))),
                    };
                }
            }
        } else if first.starts_with('*') {
            continue;
        } else if keyword == ".SUBCKT" {
            if cell.is_some() {
                return Err(error("a second .SUBCKT".to_string()));
            }
            let name = words.get(1).ok_or_else(|| error(".SUBCKT without a name".to_string()))?;
            cell = Some(name.to_string());
            ports = words[2..]
                .iter()
                .map(|name| Port {
                    name: name.to_string(),
                    direction: if SUPPLIES.contains(name) { Direction::Supply } else { Direction::Input },
                })
                .collect();
            open = true;
        } else if keyword == ".ENDS" {
            if !open {
                return Err(error(".ENDS without a .SUBCKT".to_string()));
            }
            if let Some(name) = words.get(1)
                && Some(*name) != cell.as_deref()
            {
                return Err(error(format!(".ENDS {name} closes {}", cell.as_deref().unwrap_or(""))));
            }
            open = false;
            closed = true;
        } else if keyword.starts_with('M') {
            if !open {
                return Err(error(format!("device {first} outside a .SUBCKT")));
            }
            devices.push(parse_device(&words).map_err(error)?);
        } else {
            return Err(error(format!("unsupported line \"{first}\"")));
        }
    }

    let cell = cell.ok_or("no .SUBCKT")?;
    if !closed {
        return Err(format!("{cell} has no .ENDS"));
    }
    Ok(Netlist { cell, ports, devices })
}

fn parse_device(words: &[&str]) -> Result<Device, String> {
    if words.len() < 6 {
        return Err(format!("device {} needs drain, gate, source, bulk and model", words[0]));
    }
    let model = words[5].to_string();
    let polarity = if model.contains("pfet") {
        Polarity::P
    } else if model.contains("nfet") {
        Polarity::N
    } else {
        return Err(format!("device {} has model {model}, neither nfet nor pfet", words[0]));
    };

    let mut w_nm = None;
    let mut l_nm = None;
    for parameter in &words[6..] {
        let (key, value) = parameter
            .split_once('=')
            .ok_or_else(|| format!("device {}: bad parameter \"{parameter}\"", words[0]))?;
        let key = key.to_ascii_lowercase();
        match key.as_str() {
            "w" => w_nm = Some(to_nm(value)?),
            "l" => l_nm = Some(to_nm(value)?),
            // A multiplier would hide devices from the comparison
            "m" | "mult" | "nf" if value != "1" => {
                return Err(format!("device {}: {key}={value} is not supported", words[0]));
            }
            _ => {}
        }
    }

    Ok(Device {
        name: words[0][1..].to_string(),
        polarity,
        model,
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        w_nm: w_nm.ok_or_else(|| format!("device {} has no w", words[0]))?,
        l_nm: l_nm.ok_or_else(|| format!("device {} has no l", words[0]))?,
    })
}

/// A length in µm, with an optional u suffix, to whole nm.
fn to_nm(value: &str) -> Result<i64, String> {
    let number = value.strip_suffix(['u', 'U']).unwrap_or(value);
    match number.parse::<f64>() {
        Ok(um) if um.is_finite() && um > 0.0 => Ok((um * 1000.0).round() as i64),
        _ => Err(format!("bad length \"{value}\"")),
    }
}

pub fn read(path: &Path) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse(&text).map_err(|reason| format!("{}: {reason}", path.display()))
}

// Comparison

/// One netlist as a graph: nets are indices, ports keep their names.
struct Graph<'a> {
    netlist: &'a Netlist,
    net_names: Vec<String>,
    port_count: usize,
    /// Per device: gate, drain, source, bulk.
    terminals: Vec<[usize; 4]>,
}

impl<'a> Graph<'a> {
    fn new(netlist: &'a Netlist) -> Self {
        let mut net_names: Vec<String> = netlist.ports.iter().map(|port| port.name.clone()).collect();
        let mut index: HashMap<String, usize> =
            net_names.iter().enumerate().map(|(number, name)| (name.clone(), number)).collect();
        let port_count = net_names.len();
        let mut terminals = Vec::new();
        for device in &netlist.devices {
            let mut number = |name: &String| {
                *index.entry(name.clone()).or_insert_with(|| {
                    net_names.push(name.clone());
                    net_names.len() - 1
                })
            };
            terminals.push([
                number(&device.gate),
                number(&device.drain),
                number(&device.source),
                number(&device.bulk),
            ]);
        }
        Graph { netlist, net_names, port_count, terminals }
    }

    /// Up to four devices described, then a count of the rest.
    fn list(&self, devices: &[usize]) -> String {
        let mut parts: Vec<String> = devices.iter().take(4).map(|device| self.describe(*device)).collect();
        if devices.len() > 4 {
            parts.push(format!("{} more", devices.len() - 4));
        }
        parts.join(", ")
    }

    fn describe(&self, device: usize) -> String {
        let found = &self.netlist.devices[device];
        format!(
            "M{} ({} w={} l={}, gate {}, between {} and {}, bulk {})",
            found.name,
            found.model,
            format_um(found.w_nm),
            format_um(found.l_nm),
            found.gate,
            found.drain,
            found.source,
            found.bulk
        )
    }
}

/// Colours shared by both graphs, so equal colours mean equal neighbourhoods.
#[derive(Default)]
struct Palette {
    colours: HashMap<Vec<usize>, usize>,
}

impl Palette {
    fn colour(&mut self, key: Vec<usize>) -> usize {
        let next = self.colours.len();
        *self.colours.entry(key).or_insert(next)
    }
}

struct Colouring {
    nets: Vec<usize>,
    devices: Vec<usize>,
}

fn device_class(device: &Device) -> String {
    format!("{} w={} l={}", device.model, format_um(device.w_nm), format_um(device.l_nm))
}

fn initial_colouring(graph: &Graph, palette: &mut Palette, names: &mut HashMap<String, usize>) -> Colouring {
    let mut label = |text: String| {
        let next = names.len();
        *names.entry(text).or_insert(next)
    };
    let nets = (0..graph.net_names.len())
        .map(|net| {
            let name = if net < graph.port_count { format!("port {}", graph.net_names[net]) } else { "inner".to_string() };
            palette.colour(vec![0, label(name)])
        })
        .collect();
    let devices = graph
        .netlist
        .devices
        .iter()
        .map(|device| palette.colour(vec![1, label(device_class(device))]))
        .collect();
    Colouring { nets, devices }
}

fn refine(graph: &Graph, colouring: &Colouring, palette: &mut Palette) -> Colouring {
    let devices = graph
        .terminals
        .iter()
        .enumerate()
        .map(|(device, [gate, drain, source, bulk])| {
            let mut diffusion = [colouring.nets[*drain], colouring.nets[*source]];
            diffusion.sort();
            palette.colour(vec![
                2,
                colouring.devices[device],
                colouring.nets[*gate],
                diffusion[0],
                diffusion[1],
                colouring.nets[*bulk],
            ])
        })
        .collect();

    // Terminal roles: gate 0, drain and source 1, bulk 2
    let mut neighbours: Vec<Vec<(usize, usize)>> = vec![Vec::new(); graph.net_names.len()];
    for (device, terminals) in graph.terminals.iter().enumerate() {
        for (role, net) in [0, 1, 1, 2].into_iter().zip(terminals) {
            neighbours[*net].push((role, colouring.devices[device]));
        }
    }
    let nets = neighbours
        .into_iter()
        .enumerate()
        .map(|(net, mut around)| {
            around.sort();
            let mut key = vec![3, colouring.nets[net]];
            key.extend(around.into_iter().flat_map(|(role, colour)| [role, colour]));
            palette.colour(key)
        })
        .collect();

    Colouring { nets, devices }
}

fn histogram(colours: &[usize]) -> BTreeMap<usize, usize> {
    let mut counts = BTreeMap::new();
    for colour in colours {
        *counts.entry(*colour).or_insert(0) += 1;
    }
    counts
}

/// Search steps before the matching gives up. The cells have under 40
/// devices, and colour refinement leaves the exact search little to try.
const SEARCH_BUDGET: usize = 1_000_000;

/// Compares two netlists as graphs: ports by name and in order, devices up to
/// their names, inner net names and the swap of drain and source. On a
/// difference it names the devices that the best partial matching leaves
/// over on each side.
pub fn same_netlist(first: &Netlist, second: &Netlist) -> Result<(), String> {
    if first.cell != second.cell {
        return Err(format!("cell {} against {}", first.cell, second.cell));
    }

    // Ports
    let names = |netlist: &Netlist| netlist.ports.iter().map(|port| port.name.clone()).collect::<Vec<_>>();
    let (first_ports, second_ports) = (names(first), names(second));
    if first_ports != second_ports {
        return Err(format!("ports {} against {}", first_ports.join(" "), second_ports.join(" ")));
    }
    for (mine, theirs) in first.ports.iter().zip(&second.ports) {
        if mine.direction != theirs.direction {
            return Err(format!(
                "port {} is {:?} in the first and {:?} in the second",
                mine.name, mine.direction, theirs.direction
            ));
        }
    }

    // Exact match, pruned by colour refinement
    let (graph_a, graph_b) = (Graph::new(first), Graph::new(second));
    if graph_a.terminals.len() == graph_b.terminals.len() && graph_a.net_names.len() == graph_b.net_names.len() {
        let (colour_a, colour_b) = stable_colours(&graph_a, &graph_b);
        let alike = histogram(&colour_a.devices) == histogram(&colour_b.devices)
            && histogram(&colour_a.nets) == histogram(&colour_b.nets);
        if alike {
            let mut matcher = Matcher::new(&graph_a, &graph_b, Some((&colour_a, &colour_b)), false);
            matcher.run();
            if matcher.best_count == graph_a.terminals.len() {
                return Ok(());
            }
            if matcher.steps < SEARCH_BUDGET {
                return Err("the netlists look alike locally, but no device matching exists".to_string());
            }
        }
    }

    // Best partial matching, to say what differs
    let mut matcher = Matcher::new(&graph_a, &graph_b, None, true);
    matcher.run();
    let mut matched_b = vec![false; graph_b.terminals.len()];
    let mut left_a = Vec::new();
    for (device_a, pair) in matcher.order.iter().zip(&matcher.best) {
        match pair {
            Some(device_b) => matched_b[*device_b] = true,
            None => left_a.push(*device_a),
        }
    }
    left_a.sort();
    let left_b: Vec<usize> = (0..graph_b.terminals.len()).filter(|device| !matched_b[*device]).collect();

    let mut differences = Vec::new();
    if graph_a.net_names.len() != graph_b.net_names.len() {
        differences.push(format!("{} nets in the first, {} in the second", graph_a.net_names.len(), graph_b.net_names.len()));
    }
    if !left_a.is_empty() {
        differences.push(format!("{} of the first {} no counterpart in the second", graph_a.list(&left_a), has(&left_a)));
    }
    if !left_b.is_empty() {
        differences.push(format!("{} of the second {} none in the first", graph_b.list(&left_b), has(&left_b)));
    }
    if matcher.steps >= SEARCH_BUDGET {
        differences.push(format!("the search stopped after {SEARCH_BUDGET} steps, so these lists may be too long"));
    }
    Err(differences.join(", and "))
}

fn has(devices: &[usize]) -> &'static str {
    if devices.len() == 1 { "has" } else { "have" }
}

fn stable_colours(graph_a: &Graph, graph_b: &Graph) -> (Colouring, Colouring) {
    let mut palette = Palette::default();
    let mut labels = HashMap::new();
    let mut colour_a = initial_colouring(graph_a, &mut palette, &mut labels);
    let mut colour_b = initial_colouring(graph_b, &mut palette, &mut labels);
    let classes = |colouring: &Colouring| histogram(&colouring.nets).len() + histogram(&colouring.devices).len();
    for _ in 0..graph_a.net_names.len() + graph_a.terminals.len() {
        let next_a = refine(graph_a, &colour_a, &mut palette);
        let next_b = refine(graph_b, &colour_b, &mut palette);
        let settled = classes(&next_a) == classes(&colour_a) && classes(&next_b) == classes(&colour_b);
        colour_a = next_a;
        colour_b = next_b;
        if settled {
            break;
        }
    }
    (colour_a, colour_b)
}

/// Branch and bound over device pairings under one consistent net mapping,
/// with ports mapped to themselves. With `skips` a device of the first may
/// stay unmatched, and the search keeps the pairing that matches the most.
struct Matcher<'a> {
    a: &'a Graph<'a>,
    b: &'a Graph<'a>,
    colours: Option<(&'a Colouring, &'a Colouring)>,
    skips: bool,
    order: Vec<usize>,
    net_ab: Vec<Option<usize>>,
    net_ba: Vec<Option<usize>>,
    used_b: Vec<bool>,
    pairs: Vec<Option<usize>>,
    best: Vec<Option<usize>>,
    best_count: usize,
    steps: usize,
}

impl<'a> Matcher<'a> {
    fn new(a: &'a Graph<'a>, b: &'a Graph<'a>, colours: Option<(&'a Colouring, &'a Colouring)>, skips: bool) -> Self {
        let mut net_ab = vec![None; a.net_names.len()];
        let mut net_ba = vec![None; b.net_names.len()];
        for port in 0..a.port_count {
            net_ab[port] = Some(port);
            net_ba[port] = Some(port);
        }

        // Most constrained first: each next device has the most terminals on
        // nets that earlier devices or the ports already fix
        let mut order = Vec::new();
        let mut reached: Vec<bool> = (0..a.net_names.len()).map(|net| net < a.port_count).collect();
        let mut placed = vec![false; a.terminals.len()];
        while order.len() < a.terminals.len() {
            let next = (0..a.terminals.len())
                .filter(|device| !placed[*device])
                .max_by_key(|device| {
                    let fixed = a.terminals[*device][..3].iter().filter(|net| reached[**net]).count();
                    (fixed, std::cmp::Reverse(*device))
                })
                .unwrap();
            placed[next] = true;
            for net in a.terminals[next] {
                reached[net] = true;
            }
            order.push(next);
        }

        let count = order.len();
        Matcher {
            a,
            b,
            colours,
            skips,
            order,
            net_ab,
            net_ba,
            used_b: vec![false; b.terminals.len()],
            pairs: vec![None; count],
            best: vec![None; count],
            best_count: 0,
            steps: 0,
        }
    }

    fn run(&mut self) {
        self.search(0, 0);
    }

    fn search(&mut self, depth: usize, matched: usize) {
        if self.steps >= SEARCH_BUDGET || self.best_count == self.order.len() {
            return;
        }
        self.steps += 1;
        if depth == self.order.len() {
            if matched > self.best_count {
                self.best_count = matched;
                self.best = self.pairs.clone();
            }
            return;
        }
        if matched + (self.order.len() - depth) <= self.best_count {
            return;
        }

        let device_a = self.order[depth];
        let [gate, drain, source, bulk] = self.a.terminals[device_a];
        for device_b in 0..self.b.terminals.len() {
            if self.used_b[device_b] || !self.alike(device_a, device_b) {
                continue;
            }
            let [gate_b, drain_b, source_b, bulk_b] = self.b.terminals[device_b];
            let orientations = if drain_b == source_b { 1 } else { 2 };
            for (drain_to, source_to) in [(drain_b, source_b), (source_b, drain_b)].into_iter().take(orientations) {
                let mut bound = Vec::new();
                let fits = [(gate, gate_b), (bulk, bulk_b), (drain, drain_to), (source, source_to)]
                    .into_iter()
                    .all(|(net_a, net_b)| self.bind(net_a, net_b, &mut bound));
                if fits {
                    self.used_b[device_b] = true;
                    self.pairs[depth] = Some(device_b);
                    self.search(depth + 1, matched + 1);
                    self.pairs[depth] = None;
                    self.used_b[device_b] = false;
                }
                for net_a in bound {
                    if let Some(net_b) = self.net_ab[net_a].take() {
                        self.net_ba[net_b] = None;
                    }
                }
                if self.best_count == self.order.len() {
                    return;
                }
            }
        }
        if self.skips {
            self.search(depth + 1, matched);
        }
    }

    fn alike(&self, device_a: usize, device_b: usize) -> bool {
        match self.colours {
            Some((colour_a, colour_b)) => colour_a.devices[device_a] == colour_b.devices[device_b],
            None => device_class(&self.a.netlist.devices[device_a]) == device_class(&self.b.netlist.devices[device_b]),
        }
    }

    fn bind(&mut self, net_a: usize, net_b: usize, bound: &mut Vec<usize>) -> bool {
        match (self.net_ab[net_a], self.net_ba[net_b]) {
            (Some(mapped), _) => mapped == net_b,
            (None, Some(_)) => false,
            (None, None) => {
                if let Some((colour_a, colour_b)) = self.colours
                    && colour_a.nets[net_a] != colour_b.nets[net_b]
                {
                    return false;
                }
                self.net_ab[net_a] = Some(net_b);
                self.net_ba[net_b] = Some(net_a);
                bound.push(net_a);
                true
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "\
* yamuk__inv
.SUBCKT yamuk__inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0
+ l=0.15
.ENDS yamuk__inv
";

    #[test]
    fn reads_and_writes_round_trip() {
        let netlist = parse(INVERTER).unwrap();
        assert_eq!(netlist.cell, "yamuk__inv");
        assert_eq!(netlist.ports[5].direction, Direction::Output);
        assert_eq!(netlist.ports[1].direction, Direction::Supply);
        assert_eq!(netlist.devices[1].name, "MP0");
        assert_eq!((netlist.devices[1].w_nm, netlist.devices[1].l_nm), (1000, 150));
        assert_eq!(parse(&to_cdl(&netlist)).unwrap(), netlist);
        assert_eq!(to_cdl(&netlist), INVERTER.replace("1.0\n+ l", "1.0 l"));
    }

    #[test]
    fn garbled_cdl_fails() {
        let cases = [
            ("", "no .SUBCKT"),
            (".SUBCKT x A\nMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", "x has no .ENDS"),
            (".SUBCKT x A\nMMN0 Y A VGND\n.ENDS\n", "line 2: device MMN0 needs drain, gate, source, bulk and model"),
            (".SUBCKT x A\nMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ENDS\n", "line 2: device MMN0 has no l"),
            (".SUBCKT x A\nMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ENDS\n", "line 2: bad length \"abc\""),
            (".SUBCKT x A\nMMN0 Y A VGND VNB sky130_fd_pr__res w=1 l=1\n.ENDS\n", "line 2: device MMN0 has model sky130_fd_pr__res, neither nfet nor pfet"),
            (".SUBCKT x A\nMMN0 Y A VGND VNB nfet m=2 w=1 l=1\n.ENDS\n", "line 2: device MMN0: m=2 is not supported"),
            (".SUBCKT x A\nXI0 A Y inv\n.ENDS\n", "line 2: unsupported line \"XI0\""),
            ("+ w=1\n", "line 1: continuation with nothing to continue"),
            (".SUBCKT x A\n.ENDS y\n", "line 2: .ENDS y closes x"),
        ];
        for (text, expected) in cases {
            assert_eq!(parse(text), Err(expected.to_string()), "{text:?}");
        }
    }
}
