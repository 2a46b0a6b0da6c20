// ---------------------------------------------------------------------------
// sta.rs  OpenSTA table lookups of one cell
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::Path;
use std::process::{Command, Stdio};

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::liberty_read::unit_scale;

// The Tcl is built into the binary, so that a run needs no checkout. Each
// run writes it into its folder beside the report for inspection.
const LOOKUP_TCL: &str = include_str!("../sta/lookup.tcl");

// module and instance names that lookup.tcl times
const MODULE: &str = "lookup";
const INSTANCE: &str = "u1";

const DELAY_GROUPS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const CHECK_GROUPS: [&str; 2] = ["rise_constraint", "fall_constraint"];
const RELEASE_GROUPS: [&str; 1] = ["rise_constraint"];

// OpenSTA's roles of the edges that carry a delay
const DELAY_ROLES: [&str; 7] = [
    "combinational",
    "tristate enable",
    "tristate disable",
    "Reg Clk to Q",
    "Reg Set/Clr",
    "Latch En to Q",
    "Latch D to Q",
];

// OpenSTA keeps single precision and prints 10 decimals in the library unit
const ECHO_RELATIVE: f64 = 1e-6;
const ECHO_ABSOLUTE: f64 = 1e-9;

// a truth table over more pins than this is not built
const CONDITION_PINS: usize = 16;

// ---------------------------------------------------------------------------
// Queries and lookups
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub enum Arc {
    // a delay arc: related pin (the clock) to output pin
    Delay { related_pin: String, pin: String },
    // a timing check on an input pin against the related (clock) pin;
    // timing_type is Liberty's (setup_rising, hold_rising, ...), when as
    // written in the Liberty (or None)
    Check { pin: String, related_pin: String, timing_type: String, when: Option<String> },
}

impl Arc {
    fn related_pin(&self) -> &str {
        match self {
            Arc::Delay { related_pin, .. } | Arc::Check { related_pin, .. } => related_pin,
        }
    }

    fn pin(&self) -> &str {
        match self {
            Arc::Delay { pin, .. } | Arc::Check { pin, .. } => pin,
        }
    }

    fn groups(&self) -> &'static [&'static str] {
        match self {
            Arc::Delay { .. } => &DELAY_GROUPS,
            // paceline measures recovery and removal on the release of the
            // active-low clear alone
            Arc::Check { timing_type, .. } if timing_type.starts_with("recovery") || timing_type.starts_with("removal") => &RELEASE_GROUPS,
            Arc::Check { .. } => &CHECK_GROUPS,
        }
    }
}

impl fmt::Display for Arc {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Arc::Delay { related_pin, pin } => write!(formatter, "{related_pin} to {pin}"),
            Arc::Check { pin, related_pin, timing_type, when } => {
                write!(formatter, "{pin} {timing_type} from {related_pin}")?;
                if let Some(when) = when {
                    write!(formatter, " when {when}")?;
                }
                Ok(())
            }
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Query {
    // unique label, echoed in the report
    pub id: String,
    // full cell name, e.g. sky130_fd_sc_hd__sdfxtp_1
    pub cell: String,
    pub arc: Arc,
    // seconds: set_clock_transition on the clock that reaches the related pin
    pub clock_slew: f64,
    // seconds: set_input_transition on the constrained pin (checks); ignored for delays
    pub input_slew: f64,
    // farads: set_load on the output pin (delays); ignored for checks
    pub load: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Lookup {
    pub id: String,
    // seconds, keyed by Liberty's table group: cell_rise, cell_fall,
    // rise_transition, fall_transition for a delay; rise_constraint,
    // fall_constraint for a check
    pub values: BTreeMap<String, f64>,
}

fn check_queries(queries: &[Query]) -> Result<()> {
    ensure!(!queries.is_empty(), "no query to look up");
    let mut ids = BTreeSet::new();
    for query in queries {
        let id = &query.id;
        ensure!(
            !id.is_empty() && id.chars().all(|c| c.is_ascii_alphanumeric() || "_-.:".contains(c)),
            "query id {id:?} is not one word of letters, digits and _-.:"
        );
        ensure!(ids.insert(id.as_str()), "query id {id} is given twice");
        for name in [query.cell.as_str(), query.arc.related_pin(), query.arc.pin()] {
            ensure!(identifier(name), "query {id}: {name:?} is not a plain name");
        }
        for (name, value) in [
            ("clock slew", query.clock_slew),
            ("input slew", query.input_slew),
            ("load", query.load),
        ] {
            ensure!(value.is_finite() && value >= 0.0, "query {id}: {name} is {value}");
        }
        if let Arc::Check { timing_type, .. } = &query.arc {
            check_role(timing_type).with_context(|| format!("query {id}"))?;
        }
    }
    Ok(())
}

fn identifier(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

// OpenSTA's edge role and clock edge of a Liberty check
fn check_role(timing_type: &str) -> Result<(&'static str, &'static str)> {
    let (kind, edge) = timing_type
        .rsplit_once('_')
        .with_context(|| format!("timing type {timing_type} is not a check"))?;
    let role = match kind {
        "setup" => "setup",
        "hold" => "hold",
        "recovery" => "recovery",
        "removal" => "removal",
        _ => bail!("timing type {timing_type} is not a check"),
    };
    let edge = match edge {
        "rising" => "^",
        "falling" => "v",
        _ => bail!("timing type {timing_type} is not a check"),
    };
    Ok((role, edge))
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

// Write a one-cell Verilog netlist for each cell and the query list under
// `folder`, run lookup.tcl in one sta session and read its report. The files
// stay in the folder for inspection.
pub fn run(liberty: &Path, queries: &[Query], folder: &Path) -> Result<Vec<Lookup>> {
    check_queries(queries)?;
    let text = std::fs::read_to_string(liberty)
        .with_context(|| format!("cannot read {}", liberty.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;

    // one netlist a cell, its queries together
    let mut cells: Vec<&str> = Vec::new();
    for query in queries {
        if !cells.contains(&query.cell.as_str()) {
            cells.push(&query.cell);
        }
    }
    let mut lines = String::new();
    for cell in cells {
        let pins =
            cell_pins(&text, cell).with_context(|| format!("reading {}", liberty.display()))?;
        for query in queries.iter().filter(|query| query.cell == cell) {
            check_pins(query, &pins)?;
            lines += &query_line(query);
        }
        std::fs::write(folder.join(format!("{cell}.v")), netlist(cell, &pins))?;
    }
    std::fs::write(folder.join("queries.txt"), lines)?;
    std::fs::write(folder.join("lookup.tcl"), LOOKUP_TCL)?;

    // sta
    let liberty = std::fs::canonicalize(liberty)?;
    let report_path = folder.join("lookup.log");
    let log = std::fs::File::create(&report_path)?;
    let status = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "lookup.tcl"])
        .current_dir(folder)
        .env("LOOKUP_LIBERTY", &liberty)
        .env("LOOKUP_QUERIES", "queries.txt")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .context("starting sta (is OpenSTA on PATH?)")?;
    let report = std::fs::read_to_string(&report_path)?;
    if !status.success() {
        let last = report.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("");
        bail!("sta exited with {status} in {}: {last}", folder.display());
    }
    parse(&report, queries).with_context(|| format!("reading {}", report_path.display()))
}

fn check_pins(query: &Query, pins: &[(String, String)]) -> Result<()> {
    let direction = |name: &str| {
        pins.iter()
            .find(|(pin, _)| pin == name)
            .map(|(_, direction)| direction.as_str())
            .with_context(|| format!("query {}: {} has no pin {name}", query.id, query.cell))
    };
    let related = direction(query.arc.related_pin())?;
    ensure!(
        related == "input",
        "query {}: related pin {} is an {related} pin",
        query.id,
        query.arc.related_pin()
    );
    let pin = direction(query.arc.pin())?;
    let wanted = match query.arc {
        Arc::Delay { .. } => ["output", "inout"].contains(&pin),
        Arc::Check { .. } => pin == "input",
    };
    ensure!(wanted, "query {}: pin {} is an {pin} pin", query.id, query.arc.pin());
    Ok(())
}

fn netlist(cell: &str, pins: &[(String, String)]) -> String {
    let names: Vec<&str> = pins.iter().map(|(name, _)| name.as_str()).collect();
    let mut text = format!("module {MODULE} ({});\n", names.join(", "));
    for (name, direction) in pins {
        text += &format!("  {direction} {name};\n");
    }
    let connections: Vec<String> = names.iter().map(|name| format!(".{name}({name})")).collect();
    text += &format!("  {cell} {INSTANCE} ({});\n", connections.join(", "));
    text += "endmodule\n";
    text
}

fn query_line(query: &Query) -> String {
    format!(
        "{} {}.v {} {} {:e} {:e} {:e}\n",
        query.id,
        query.cell,
        query.arc.related_pin(),
        query.arc.pin(),
        query.clock_slew,
        query.input_slew,
        query.load
    )
}

// ---------------------------------------------------------------------------
// Cell pins from Liberty
// ---------------------------------------------------------------------------

// Pins of `cell` with their directions, internal pins left out. A group
// head or an attribute is taken as the last line before its '{' or ';', as
// Liberty writes one statement a line.
fn cell_pins(text: &str, cell: &str) -> Result<Vec<(String, String)>> {
    let mut groups: Vec<(String, String)> = Vec::new();
    let mut statement = String::new();
    let mut pins: Vec<(String, Option<String>)> = Vec::new();
    let mut cells = 0;
    let mut quoted = false;
    let mut chars = text.chars().peekable();

    while let Some(c) = chars.next() {
        if quoted {
            quoted = c != '"';
            statement.push(c);
            continue;
        }
        match c {
            '"' => {
                quoted = true;
                statement.push(c);
            }
            '/' if chars.peek() == Some(&'*') => {
                chars.next();
                let mut last = ' ';
                loop {
                    let next = chars.next().context("comment is not closed")?;
                    if last == '*' && next == '/' {
                        break;
                    }
                    last = next;
                }
            }
            '{' => {
                let (kind, name) = group_head(last_line(&statement))?;
                if kind == "cell" && name == cell {
                    cells += 1;
                }
                if at_cell(&groups, cell) {
                    ensure!(
                        kind != "bus" && kind != "bundle",
                        "{cell} has a {kind}, which is not read"
                    );
                    if kind == "pin" {
                        ensure!(!name.contains(','), "{cell} groups pins {name} in one pin group");
                        pins.push((name.clone(), None));
                    }
                }
                groups.push((kind, name));
                statement.clear();
            }
            ';' => {
                let line = last_line(&statement);
                let in_pin = groups
                    .split_last()
                    .is_some_and(|((kind, _), outer)| kind == "pin" && at_cell(outer, cell));
                if in_pin
                    && let Some((name, value)) = line.split_once(':')
                    && name.trim() == "direction"
                {
                    let (_, direction) = pins.last_mut().context("direction outside a pin")?;
                    ensure!(direction.is_none(), "a pin of {cell} gives its direction twice");
                    *direction = Some(value.trim().trim_matches('"').to_string());
                }
                statement.clear();
            }
            '}' => {
                groups.pop().context("'}' closes no group")?;
                statement.clear();
            }
            _ => statement.push(c),
        }
    }
    ensure!(!quoted, "a string is not closed");
    if let Some((kind, name)) = groups.last() {
        bail!("group {kind} ({name}) is not closed");
    }
    ensure!(cells == 1, "the library holds cell {cell} {cells} times");

    let mut directions = Vec::new();
    for (name, direction) in pins {
        let direction =
            direction.with_context(|| format!("pin {name} of {cell} has no direction"))?;
        ensure!(identifier(&name), "pin {name:?} of {cell} is not a plain name");
        match direction.as_str() {
            "input" | "output" | "inout" => directions.push((name, direction)),
            "internal" => {}
            _ => bail!("pin {name} of {cell} has direction {direction}"),
        }
    }
    ensure!(!directions.is_empty(), "cell {cell} has no pin");
    Ok(directions)
}

fn at_cell(groups: &[(String, String)], cell: &str) -> bool {
    groups.last().is_some_and(|(kind, name)| kind == "cell" && name == cell)
}

fn last_line(statement: &str) -> &str {
    statement.trim().rsplit('\n').next().unwrap_or("").trim()
}

// "pin (\"Q\")" gives ("pin", "Q")
fn group_head(head: &str) -> Result<(String, String)> {
    let (kind, rest) =
        head.split_once('(').with_context(|| format!("group head {head:?} lacks its '('"))?;
    let argument = rest
        .trim_end()
        .strip_suffix(')')
        .with_context(|| format!("group head {head:?} lacks its ')'"))?;
    Ok((kind.trim().to_string(), argument.trim().trim_matches('"').to_string()))
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

// One lookup of OpenSTA: the value that ends it and the table variables it
// echoed, in the library unit.
struct Block {
    kind: String,
    value: f64,
    axes: Vec<(String, f64)>,
    line: usize,
}

struct EdgeArc {
    from: String,
    to: String,
    blocks: Vec<Block>,
}

struct Edge {
    role: String,
    when: Option<Option<String>>,
    arcs: Vec<EdgeArc>,
    line: usize,
}

// the edges OpenSTA has from the related pin to the pin of one query
struct Section {
    related_pin: String,
    pin: String,
    edges: Vec<Edge>,
    line: usize,
}

struct Report {
    // SI value of one library unit
    time: f64,
    capacitance: f64,
    sections: BTreeMap<String, Section>,
}

// Parse the report of one run. Every query must be answered with every value
// its arc asks for.
pub fn parse(report: &str, queries: &[Query]) -> Result<Vec<Lookup>> {
    check_queries(queries)?;
    let report = read_report(report)?;
    for id in report.sections.keys() {
        ensure!(
            queries.iter().any(|query| query.id == *id),
            "the report answers query {id}, which was not asked"
        );
    }
    queries
        .iter()
        .map(|query| {
            let section = report
                .sections
                .get(&query.id)
                .with_context(|| format!("the report has no section for query {}", query.id))?;
            ensure!(
                section.related_pin == query.arc.related_pin() && section.pin == query.arc.pin(),
                "line {}: query {} is answered from {} to {}, not for {}",
                section.line,
                query.id,
                section.related_pin,
                section.pin,
                query.arc
            );
            answer(query, &section.edges, &report)
                .with_context(|| format!("query {} ({})", query.id, query.arc))
        })
        .collect()
}

fn read_report(text: &str) -> Result<Report> {
    let mut units: Option<(f64, f64)> = None;
    let mut sections: BTreeMap<String, Section> = BTreeMap::new();
    let mut current: Option<String> = None;
    let mut axes: Vec<(String, f64)> = Vec::new();
    let mut ended = false;

    for (position, raw) in text.lines().enumerate() {
        let number = position + 1;
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        let at = || format!("line {number}: {line}");
        ensure!(!ended, "{}: text after 'lookup end'", at());

        // units, before anything else
        if units.is_none() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let ["units", "time", time, "capacitance", capacitance] = fields.as_slice() else {
                bail!("{}: the report does not start with its units line", at());
            };
            units = Some((
                unit_scale(time, "s").with_context(at)?,
                unit_scale(capacitance, "f").with_context(at)?,
            ));
            continue;
        }

        // a lookup's table variables must come before its value
        let structural = line == "lookup end"
            || ["query ", "edge ", "arc "].iter().any(|head| line.starts_with(head))
            || line == "when"
            || line.starts_with("when ");
        if structural {
            ensure!(axes.is_empty(), "{}: the lookup before ends without its value", at());
        }

        if line == "lookup end" {
            ended = true;
            continue;
        }
        if let Some(fields) = line.strip_prefix("query ") {
            let fields: Vec<&str> = fields.split_whitespace().collect();
            let [id, related_pin, pin] = fields.as_slice() else {
                bail!("{}: query line does not hold an id and two pins", at());
            };
            ensure!(!sections.contains_key(*id), "{}: query {id} is answered twice", at());
            let section = Section {
                related_pin: related_pin.to_string(),
                pin: pin.to_string(),
                edges: Vec::new(),
                line: number,
            };
            sections.insert(id.to_string(), section);
            current = Some(id.to_string());
            continue;
        }

        let edges = current
            .as_ref()
            .and_then(|id| sections.get_mut(id))
            .map(|section| &mut section.edges)
            .with_context(|| format!("{}: line before any query", at()))?;
        if let Some(role) = line.strip_prefix("edge ") {
            edges.push(Edge {
                role: role.trim().to_string(),
                when: None,
                arcs: Vec::new(),
                line: number,
            });
            continue;
        }
        let edge = edges.last_mut().with_context(|| format!("{}: line before any edge", at()))?;
        if line == "when" || line.starts_with("when ") {
            ensure!(
                edge.when.is_none() && edge.arcs.is_empty(),
                "{}: condition out of place",
                at()
            );
            let condition = line["when".len()..].trim();
            edge.when = Some((!condition.is_empty()).then(|| condition.to_string()));
            continue;
        }
        ensure!(
            edge.when.is_some(),
            "{}: edge of line {} gives no condition line",
            at(),
            edge.line
        );
        if let Some(edges) = line.strip_prefix("arc ") {
            let fields: Vec<&str> = edges.split_whitespace().collect();
            let [from, to] = fields.as_slice() else {
                bail!("{}: arc line does not hold two edges", at());
            };
            for transition in [from, to] {
                ensure!(
                    ["^", "v"].contains(transition),
                    "{}: unknown transition {transition}",
                    at()
                );
            }
            edge.arcs.push(EdgeArc {
                from: from.to_string(),
                to: to.to_string(),
                blocks: Vec::new(),
            });
            continue;
        }
        let arc = edge.arcs.last_mut().with_context(|| format!("{}: line before any arc", at()))?;
        lookup_line(line, &mut axes, arc, number).with_context(at)?;
    }

    ensure!(ended, "the report ends before 'lookup end'");
    let (time, capacitance) = units.context("the report is empty")?;
    Ok(Report { time, capacitance, sections })
}

// One line of OpenSTA's lookup text of an arc. Every shape it prints is
// named here; any other line fails.
fn lookup_line(
    line: &str,
    axes: &mut Vec<(String, f64)>,
    arc: &mut EdgeArc,
    number: usize,
) -> Result<()> {
    if let Some((name, value)) = line.split_once(" = ")
        && ["Delay", "Slew", "Check"].contains(&name)
    {
        let value = figure(value)?;
        arc.blocks.push(Block {
            kind: name.to_string(),
            value,
            axes: std::mem::take(axes),
            line: number,
        });
        return Ok(());
    }
    if let Some((name, value)) = line.split_once(" = ")
        && ["Table value", "PVT scale factor", "Driver waveform slew"].contains(&name)
    {
        figure(value)?;
        return Ok(());
    }
    if line.starts_with("P = ") {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [_, "=", process, "V", "=", voltage, "T", "=", temperature] = fields.as_slice() else {
            bail!("garbled operating conditions");
        };
        for value in [process, voltage, temperature] {
            figure(value)?;
        }
        return Ok(());
    }

    // table variables: "------- name = value" first, "|       name = value" second
    let variable = line
        .strip_prefix("-------")
        .map(|rest| rest.trim().strip_suffix("(ideal clock)").unwrap_or(rest).trim())
        .or_else(|| line.strip_prefix('|').map(str::trim).filter(|rest| rest.contains('=')));
    if let Some(rest) = variable {
        let (name, value) = rest.split_once(" = ").context("garbled table variable")?;
        ensure!(identifier(name), "garbled table variable {name:?}");
        axes.push((name.to_string(), figure(value)?));
        return Ok(());
    }

    // the table corner OpenSTA shows: index_2 values, a rule, rows of index_1
    if let Some(rest) = line.strip_prefix('|') {
        figures(rest)?;
        return Ok(());
    }
    if let Some(rest) = line.strip_prefix('v')
        && !rest.trim().is_empty()
        && rest.trim().chars().all(|c| c == '-')
    {
        return Ok(());
    }
    if let Some((index, row)) = line.split_once(" | ") {
        figure(index)?;
        figures(row)?;
        return Ok(());
    }
    bail!("unknown line")
}

fn figure(text: &str) -> Result<f64> {
    let text = text.trim();
    let value: f64 = text.parse().map_err(|_| anyhow!("garbled number {text:?}"))?;
    ensure!(value.is_finite(), "non-finite number {text:?}");
    Ok(value)
}

fn figures(text: &str) -> Result<Vec<f64>> {
    let values: Vec<f64> = text.split_whitespace().map(figure).collect::<Result<_>>()?;
    ensure!(!values.is_empty(), "table line without numbers");
    Ok(values)
}

// ---------------------------------------------------------------------------
// Answers
// ---------------------------------------------------------------------------

fn answer(query: &Query, edges: &[Edge], report: &Report) -> Result<Lookup> {
    let mut values = BTreeMap::new();
    let time = report.time;
    let capacitance = report.capacitance;

    match &query.arc {
        Arc::Delay { .. } => {
            let expected = [
                ("input_net_transition", query.clock_slew, time),
                ("total_output_net_capacitance", query.load, capacitance),
            ];
            for edge in edges.iter().filter(|edge| DELAY_ROLES.contains(&edge.role.as_str())) {
                for arc in &edge.arcs {
                    for block in &arc.blocks {
                        let group = match (block.kind.as_str(), arc.to.as_str()) {
                            ("Delay", "^") => "cell_rise",
                            ("Delay", _) => "cell_fall",
                            ("Slew", "^") => "rise_transition",
                            ("Slew", _) => "fall_transition",
                            _ => bail!("line {}: {} in a delay edge", block.line, block.kind),
                        };
                        store(&mut values, group, block, &expected, time)?;
                    }
                }
            }
        }
        Arc::Check { timing_type, when, .. } => {
            let (role, clock_edge) = check_role(timing_type)?;
            let expected = [
                ("related_pin_transition", query.clock_slew, time),
                ("constrained_pin_transition", query.input_slew, time),
            ];
            for edge in edges.iter().filter(|edge| edge.role == role) {
                let condition = edge.when.as_ref().and_then(Option::as_deref);
                let matched = match (when.as_deref(), condition) {
                    (None, None) => true,
                    (Some(left), Some(right)) => same_condition(left, right)
                        .with_context(|| format!("edge of line {}", edge.line))?,
                    _ => false,
                };
                if !matched {
                    continue;
                }
                for arc in edge.arcs.iter().filter(|arc| arc.from == clock_edge) {
                    for block in &arc.blocks {
                        let group = match (block.kind.as_str(), arc.to.as_str()) {
                            ("Check", "^") => "rise_constraint",
                            ("Check", _) => "fall_constraint",
                            _ => bail!("line {}: {} in a check edge", block.line, block.kind),
                        };
                        store(&mut values, group, block, &expected, time)?;
                    }
                }
            }
        }
    }

    for group in query.arc.groups() {
        if !values.contains_key(*group) {
            let seen: Vec<String> = edges
                .iter()
                .map(|edge| match edge.when.as_ref().and_then(Option::as_deref) {
                    Some(condition) => format!("{} when {condition}", edge.role),
                    None => edge.role.clone(),
                })
                .collect();
            bail!(
                "OpenSTA gave no {group}; edges in the report: {}",
                if seen.is_empty() { "none".to_string() } else { seen.join(", ") }
            );
        }
    }
    Ok(Lookup { id: query.id.clone(), values })
}

// Keep one value under its group after checking that OpenSTA looked it up
// at the query's point.
fn store(
    values: &mut BTreeMap<String, f64>,
    group: &str,
    block: &Block,
    expected: &[(&str, f64, f64)],
    time: f64,
) -> Result<()> {
    let names: BTreeSet<&str> = block.axes.iter().map(|(name, _)| name.as_str()).collect();
    let wanted: BTreeSet<&str> = expected.iter().map(|(name, _, _)| *name).collect();
    ensure!(
        names == wanted && block.axes.len() == expected.len(),
        "line {}: {group} is looked up in {names:?}, not in {wanted:?}",
        block.line
    );
    for (name, echoed) in &block.axes {
        let (_, value, scale) = expected.iter().find(|(wanted, _, _)| wanted == name).unwrap();
        let echoed = echoed * scale;
        ensure!(
            (echoed - value).abs() <= ECHO_RELATIVE * value.abs() + ECHO_ABSOLUTE * scale,
            "line {}: {group} is looked up at {name} {echoed:e}, not at {value:e}",
            block.line
        );
    }
    ensure!(
        values.insert(group.to_string(), block.value * time).is_none(),
        "line {}: {group} is answered twice",
        block.line
    );
    Ok(())
}

// ---------------------------------------------------------------------------
// When conditions
// ---------------------------------------------------------------------------

// OpenSTA prints a condition in its own form ("D&!SCD" comes back as
// "D*!SCD"), so conditions are compared by their truth tables.
fn same_condition(left: &str, right: &str) -> Result<bool> {
    let left = Condition::parse(left)?;
    let right = Condition::parse(right)?;
    let mut pins = BTreeSet::new();
    left.pins(&mut pins);
    right.pins(&mut pins);
    let pins: Vec<&str> = pins.into_iter().collect();
    ensure!(pins.len() <= CONDITION_PINS, "conditions over {} pins", pins.len());

    for assignment in 0u32..(1 << pins.len()) {
        let value = |pin: &str| {
            let index = pins.iter().position(|name| *name == pin).unwrap();
            assignment >> index & 1 == 1
        };
        if left.value(&value) != right.value(&value) {
            return Ok(false);
        }
    }
    Ok(true)
}

#[derive(Debug)]
enum Condition {
    Constant(bool),
    Pin(String),
    Not(Box<Condition>),
    And(Box<Condition>, Box<Condition>),
    Or(Box<Condition>, Box<Condition>),
    Xor(Box<Condition>, Box<Condition>),
}

#[derive(Clone, Debug, PartialEq)]
enum Word {
    Pin(String),
    Constant(bool),
    Mark(char),
}

impl Condition {
    // Liberty's order, loosest first: | and +, then & and * and a space,
    // then ^, then ! and a trailing '
    fn parse(text: &str) -> Result<Condition> {
        let words = condition_words(text)?;
        let mut parser = ConditionParser { words, position: 0 };
        let condition = parser.or().with_context(|| format!("condition {text:?}"))?;
        ensure!(parser.position == parser.words.len(), "condition {text:?} has text after its end");
        Ok(condition)
    }

    fn pins<'a>(&'a self, pins: &mut BTreeSet<&'a str>) {
        match self {
            Condition::Constant(_) => {}
            Condition::Pin(name) => {
                pins.insert(name);
            }
            Condition::Not(inner) => inner.pins(pins),
            Condition::And(left, right)
            | Condition::Or(left, right)
            | Condition::Xor(left, right) => {
                left.pins(pins);
                right.pins(pins);
            }
        }
    }

    fn value(&self, pin: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Condition::Constant(value) => *value,
            Condition::Pin(name) => pin(name),
            Condition::Not(inner) => !inner.value(pin),
            Condition::And(left, right) => left.value(pin) && right.value(pin),
            Condition::Or(left, right) => left.value(pin) || right.value(pin),
            Condition::Xor(left, right) => left.value(pin) != right.value(pin),
        }
    }
}

fn condition_words(text: &str) -> Result<Vec<Word>> {
    let mut words = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!'&*|+^()".contains(c) {
            words.push(Word::Mark(c));
            chars.next();
        } else if c == '0' || c == '1' {
            words.push(Word::Constant(c == '1'));
            chars.next();
        } else if c.is_ascii_alphabetic() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                name.push(c);
                chars.next();
            }
            words.push(Word::Pin(name));
        } else {
            bail!("condition {text:?} holds {c:?}");
        }
    }
    Ok(words)
}

struct ConditionParser {
    words: Vec<Word>,
    position: usize,
}

impl ConditionParser {
    fn eat(&mut self, mark: char) -> bool {
        let found = self.words.get(self.position) == Some(&Word::Mark(mark));
        if found {
            self.position += 1;
        }
        found
    }

    fn or(&mut self) -> Result<Condition> {
        let mut condition = self.and()?;
        while self.eat('|') || self.eat('+') {
            condition = Condition::Or(Box::new(condition), Box::new(self.and()?));
        }
        Ok(condition)
    }

    // two operands side by side are an and
    fn and(&mut self) -> Result<Condition> {
        let mut condition = self.xor()?;
        loop {
            let joined = self.eat('&') || self.eat('*');
            let operand = matches!(
                self.words.get(self.position),
                Some(Word::Pin(_) | Word::Constant(_) | Word::Mark('(' | '!'))
            );
            if !joined && !operand {
                return Ok(condition);
            }
            condition = Condition::And(Box::new(condition), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Condition> {
        let mut condition = self.not()?;
        while self.eat('^') {
            condition = Condition::Xor(Box::new(condition), Box::new(self.not()?));
        }
        Ok(condition)
    }

    fn not(&mut self) -> Result<Condition> {
        if self.eat('!') {
            return Ok(Condition::Not(Box::new(self.not()?)));
        }
        let mut condition = self.operand()?;
        while self.eat('\'') {
            condition = Condition::Not(Box::new(condition));
        }
        Ok(condition)
    }

    fn operand(&mut self) -> Result<Condition> {
        let word = self.words.get(self.position).cloned().context("condition ends early")?;
        self.position += 1;
        match word {
            Word::Pin(name) => Ok(Condition::Pin(name)),
            Word::Constant(value) => Ok(Condition::Constant(value)),
            Word::Mark('(') => {
                let condition = self.or()?;
                ensure!(self.eat(')'), "'(' is not closed");
                Ok(condition)
            }
            Word::Mark(mark) => bail!("{mark:?} where a pin belongs"),
        }
    }
}
