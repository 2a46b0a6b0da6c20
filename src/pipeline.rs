// ---------------------------------------------------------------------------
// pipeline.rs  structural Verilog of a timed pipeline and its stages
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::kit::Library;

// Registers that a pipeline may hold: cell, clock pin, data pin, output pin.
pub const REGISTERS: [(&str, &str, &str, &str); 2] = [("sdfxtp_1", "CLK", "D", "Q"), ("sdfrtp_2", "CLK", "D", "Q")];

// Gates that a stage's chain may hold: cell, input pins, output pin.
pub const GATES: [(&str, &[&str], &str); 3] = [("inv_1", &["A"], "Y"), ("nand2_1", &["A", "B"], "Y"), ("a21oi_1", &["A1", "A2", "B1"], "Y")];

// A net of an instance pin: a wire or port by name, or a constant.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Net {
    Wire(String),
    Tie(bool),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    // the cell's name without its library prefix
    pub cell: String,
    pub pins: BTreeMap<String, Net>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

// One stage: the register that launches it, the gates of its chain in the
// order the data passes them, and the register that captures it.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    // 1 for the first stage, in the order of the capturing registers
    pub index: usize,
    pub launch: String,
    pub gates: Vec<String>,
    pub capture: String,
}

impl Stage {
    pub fn depth(&self) -> usize {
        self.gates.len()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pipeline {
    pub name: String,
    pub library: Library,
    pub ports: Vec<(String, Direction)>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
    // assign LEFT = RIGHT
    pub assigns: Vec<(String, String)>,
}

impl Pipeline {
    pub fn read(path: &Path) -> Result<Pipeline> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read pipeline {}", path.display()))?;
        Pipeline::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    // The subset that tests/cases/pipelines/generate.py writes: one module,
    // port declarations, wires, instances with named connections to a net
    // or to 1'b0 or 1'b1, and assign of one net to another. Anything else
    // is an error.
    pub fn parse(text: &str) -> Result<Pipeline> {
        let text = strip_comments(text)?;
        let mut statements = text.split(';').map(str::trim).filter(|s| !s.is_empty());
        let head = statements.next().ok_or_else(|| anyhow!("no module"))?;
        let rest = head.strip_prefix("module").filter(|r| r.starts_with(char::is_whitespace)).ok_or_else(|| anyhow!("the netlist does not start with a module: {head:?}"))?;
        let (name, port_list) = rest.split_once('(').ok_or_else(|| anyhow!("module without a port list: {head:?}"))?;
        let name = identifier(name.trim())?;
        let port_list = port_list.trim().strip_suffix(')').ok_or_else(|| anyhow!("unclosed port list of module {name}"))?;
        let declared: Vec<String> = port_list.split(',').map(|port| identifier(port.trim())).collect::<Result<_>>()?;
        let mut ports = Vec::new();
        let mut wires = Vec::new();
        let mut instances: Vec<Instance> = Vec::new();
        let mut assigns = Vec::new();
        let mut library = None;
        let mut ended = false;
        for statement in statements {
            if ended {
                bail!("text after endmodule: {statement:?}");
            }
            // endmodule has no semicolon and comes before the statement
            // that follows it, or alone at the end
            let statement = match statement.strip_suffix("endmodule") {
                Some(before) if before.trim().is_empty() => {
                    ended = true;
                    continue;
                }
                Some(_) => bail!("endmodule inside a statement: {statement:?}"),
                None => statement,
            };
            let (keyword, body) = statement.split_once(char::is_whitespace).ok_or_else(|| anyhow!("unparsed statement {statement:?}"))?;
            match keyword {
                "input" | "output" => {
                    let direction = if keyword == "input" { Direction::Input } else { Direction::Output };
                    for port in body.split(',') {
                        ports.push((identifier(port.trim())?, direction));
                    }
                }
                "wire" => {
                    for wire in body.split(',') {
                        wires.push(identifier(wire.trim())?);
                    }
                }
                "assign" => {
                    let (left, right) = body.split_once('=').ok_or_else(|| anyhow!("assign without '=': {statement:?}"))?;
                    assigns.push((identifier(left.trim())?, identifier(right.trim())?));
                }
                cell => {
                    let (short, cell_library) = split_cell(cell)?;
                    match library {
                        None => library = Some(cell_library),
                        Some(known) if known != cell_library => bail!("cell {cell} is not of library {}", known.name()),
                        Some(_) => {}
                    }
                    instances.push(instance(&short, body).with_context(|| format!("instance of {cell}"))?);
                }
            }
        }
        ensure!(ended, "module {name} has no endmodule");
        let library = library.ok_or_else(|| anyhow!("module {name} holds no instance"))?;
        let mut named: Vec<&String> = ports.iter().map(|(port, _)| port).collect();
        named.sort();
        let mut listed: Vec<&String> = declared.iter().collect();
        listed.sort();
        ensure!(named == listed, "ports {declared:?} of module {name} are not the ones declared input or output");
        let pipeline = Pipeline { name, library, ports, wires, instances, assigns };
        pipeline.check_nets()?;
        Ok(pipeline)
    }

    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|instance| instance.name == name).ok_or_else(|| anyhow!("{} has no instance {name}", self.name))
    }

    pub fn full_cell(&self, instance: &Instance) -> Result<String> {
        self.library.full_name(&instance.cell)
    }

    fn check_nets(&self) -> Result<()> {
        let mut names: Vec<&String> = self.ports.iter().map(|(port, _)| port).chain(self.wires.iter()).collect();
        names.sort();
        if let Some(pair) = names.windows(2).find(|pair| pair[0] == pair[1]) {
            bail!("net {} is declared twice", pair[0]);
        }
        let known = |net: &str| names.binary_search(&&net.to_string()).is_ok();
        for instance in &self.instances {
            if self.instances.iter().filter(|other| other.name == instance.name).count() > 1 {
                bail!("instance {} is declared twice", instance.name);
            }
            for (pin, net) in &instance.pins {
                if let Net::Wire(wire) = net {
                    ensure!(known(wire), "pin {}/{pin} is on undeclared net {wire}", instance.name);
                }
            }
        }
        for (left, right) in &self.assigns {
            ensure!(known(left) && known(right), "assign {left} = {right} names an undeclared net");
        }
        Ok(())
    }

    // The instance pin that drives a net, or the input port itself.
    fn driver(&self, net: &str) -> Result<Driver> {
        if self.ports.iter().any(|(port, direction)| port == net && *direction == Direction::Input) {
            return Ok(Driver::Port);
        }
        let mut drivers = Vec::new();
        for instance in &self.instances {
            let output = output_pin(&instance.cell)?;
            if instance.pins.get(output) == Some(&Net::Wire(net.to_string())) {
                drivers.push(instance.name.clone());
            }
        }
        match drivers.as_slice() {
            [one] => Ok(Driver::Instance(one.clone())),
            [] => bail!("net {net} has no driver"),
            _ => bail!("net {net} has {} drivers: {}", drivers.len(), drivers.join(", ")),
        }
    }

    // Stages from every register whose data comes from another register
    // through a chain of gates, numbered in the order the registers are
    // declared. A gate must have exactly one input on a wire; the others are
    // ties. A register whose data comes from an input port starts the
    // pipeline and captures no stage.
    pub fn stages(&self) -> Result<Vec<Stage>> {
        let mut stages = Vec::new();
        for register in self.instances.iter().filter(|instance| is_register(&instance.cell)) {
            let (_, _, data, _) = register_pins(&register.cell)?;
            let mut net = wire(register, data)?;
            let mut gates = Vec::new();
            let launch = loop {
                match self.driver(&net)? {
                    Driver::Port => break None,
                    Driver::Instance(name) => {
                        let driver = self.instance(&name)?;
                        if is_register(&driver.cell) {
                            break Some(name);
                        }
                        ensure!(gates.len() < self.instances.len(), "the chain into {}/{data} loops", register.name);
                        gates.push(name.clone());
                        let (_, inputs, _) = gate_pins(&driver.cell)?;
                        let wired: Vec<&str> = inputs.iter().copied().filter(|pin| matches!(driver.pins.get(*pin), Some(Net::Wire(_)))).collect();
                        for pin in inputs.iter() {
                            ensure!(driver.pins.contains_key(*pin), "gate {name} leaves input {pin} unconnected");
                        }
                        let [input] = wired.as_slice() else {
                            bail!("gate {name} has {} inputs on wires; a chain gate has one and ties the others", wired.len());
                        };
                        net = wire(driver, input)?;
                    }
                }
            };
            if let Some(launch) = launch {
                gates.reverse();
                stages.push(Stage { index: stages.len() + 1, launch, gates, capture: register.name.clone() });
            }
        }
        ensure!(!stages.is_empty(), "{} has no stage between two registers", self.name);
        Ok(stages)
    }

    pub fn registers(&self) -> Vec<&Instance> {
        self.instances.iter().filter(|instance| is_register(&instance.cell)).collect()
    }
}

enum Driver {
    Port,
    Instance(String),
}

fn wire(instance: &Instance, pin: &str) -> Result<String> {
    match instance.pins.get(pin) {
        Some(Net::Wire(net)) => Ok(net.clone()),
        Some(Net::Tie(_)) => bail!("pin {}/{pin} is tied", instance.name),
        None => bail!("pin {}/{pin} is not connected", instance.name),
    }
}

pub fn is_register(cell: &str) -> bool {
    REGISTERS.iter().any(|(name, ..)| *name == cell)
}

// clock, data and output pins of a register cell
pub fn register_pins(cell: &str) -> Result<(&'static str, &'static str, &'static str, &'static str)> {
    REGISTERS.iter().copied().find(|(name, ..)| *name == cell).ok_or_else(|| anyhow!("{cell} is not a register of the pipelines"))
}

pub fn gate_pins(cell: &str) -> Result<(&'static str, &'static [&'static str], &'static str)> {
    GATES.iter().copied().find(|(name, ..)| *name == cell).ok_or_else(|| anyhow!("{cell} is not a gate of the pipelines"))
}

fn output_pin(cell: &str) -> Result<&'static str> {
    if let Ok((_, _, _, output)) = register_pins(cell) {
        return Ok(output);
    }
    Ok(gate_pins(cell)?.2)
}

// library and short name of a full cell name; a cell that no pipeline uses
// is an error
fn split_cell(cell: &str) -> Result<(String, Library)> {
    let (library, short) = cell.split_once("__").ok_or_else(|| anyhow!("{cell:?} is not a kit cell name"))?;
    let library = Library::parse(library)?;
    if !is_register(short) && gate_pins(short).is_err() {
        bail!("unknown cell {cell}: a pipeline holds only the registers {:?} and the gates {:?}", REGISTERS.map(|r| r.0), GATES.map(|g| g.0));
    }
    Ok((short.to_string(), library))
}

fn instance(cell: &str, body: &str) -> Result<Instance> {
    let (name, connections) = body.split_once('(').ok_or_else(|| anyhow!("no connection list in {body:?}"))?;
    let name = identifier(name.trim())?;
    let connections = connections.trim().strip_suffix(')').ok_or_else(|| anyhow!("unclosed connection list of {name}"))?;
    let mut pins = BTreeMap::new();
    for connection in connections.split(',') {
        let connection = connection.trim();
        let rest = connection.strip_prefix('.').ok_or_else(|| anyhow!("connection {connection:?} of {name} is not by name"))?;
        let (pin, net) = rest.split_once('(').ok_or_else(|| anyhow!("connection {connection:?} of {name} has no net"))?;
        let net = net.trim().strip_suffix(')').ok_or_else(|| anyhow!("unclosed connection {connection:?} of {name}"))?.trim();
        let net = match net {
            "1'b0" => Net::Tie(false),
            "1'b1" => Net::Tie(true),
            other => Net::Wire(identifier(other)?),
        };
        let pin = identifier(pin.trim())?;
        if pins.insert(pin.clone(), net).is_some() {
            bail!("pin {pin} of {name} is connected twice");
        }
    }
    let expected: Vec<&str> = match register_pins(cell) {
        Ok(_) => Vec::new(),
        Err(_) => {
            let (_, inputs, output) = gate_pins(cell)?;
            inputs.iter().copied().chain([output]).collect()
        }
    };
    for pin in pins.keys() {
        if !expected.is_empty() && !expected.contains(&pin.as_str()) {
            bail!("{cell} has no pin {pin}");
        }
    }
    Ok(Instance { name, cell: cell.to_string(), pins })
}

fn identifier(text: &str) -> Result<String> {
    let mut chars = text.chars();
    let first = chars.next().ok_or_else(|| anyhow!("empty name"))?;
    if !(first.is_ascii_alphabetic() || first == '_') || !text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("{text:?} is not a simple Verilog name");
    }
    Ok(text.to_string())
}

fn strip_comments(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    loop {
        let line = rest.find("//");
        let block = rest.find("/*");
        match (line, block) {
            (None, None) => {
                out.push_str(rest);
                return Ok(out);
            }
            (Some(at), block) if block.is_none_or(|b| at < b) => {
                out.push_str(&rest[..at]);
                rest = rest[at..].find('\n').map_or("", |end| &rest[at + end..]);
            }
            (_, Some(at)) => {
                out.push_str(&rest[..at]);
                let end = rest[at + 2..].find("*/").ok_or_else(|| anyhow!("unclosed block comment"))?;
                out.push(' ');
                rest = &rest[at + 2 + end + 2..];
            }
            (Some(_), None) => unreachable!("covered by the line comment arm"),
        }
    }
}
