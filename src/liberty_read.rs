// ---------------------------------------------------------------------------
// liberty_read.rs  Liberty reader of headers and tables
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;
use std::io::BufRead;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};
use serde::{Deserialize, Serialize};

// ---------------------------------------------------------------------------
// Liberty header
// ---------------------------------------------------------------------------

// Header of a kit Liberty file, up to its first cell group.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    // capacitive_load_unit (1, "pf") as value and unit
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub default_max_transition: f64,
    pub operating_conditions: OperatingConditions,
    pub voltage_map: Vec<(String, f64)>,
    // the kit library whose header this is, where the kit has none at the
    // corner itself
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub taken_from: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: String,
}

impl Header {
    // Only the library group's own statements are read. Parsing stops at the
    // first cell group, so no cell value is ever looked at.
    pub fn parse(text: &str) -> Result<Header> {
        let library = parse_library(text)?;

        let name = single_argument(&library.arguments).context("library group name")?;
        let unit = |field: &str, base: &str| -> Result<String> {
            let value = library.text(field)?;
            unit_scale(&value, base).with_context(|| format!("header field {field} is garbled"))?;
            Ok(value)
        };
        let percent = |field: &str| -> Result<f64> {
            let value = library.number(field)?;
            if !(0.0..=100.0).contains(&value) {
                bail!("header field {field} = {value} is not a percentage");
            }
            Ok(value)
        };

        // capacitance unit
        let capacitive_load_unit = {
            let field = "capacitive_load_unit";
            let arguments = library.complex_once(field)?;
            let [value, unit] = arguments else {
                bail!("header field {field} does not have a value and a unit");
            };
            let value = parse_number(field, value.text())?;
            let unit = unit.text().to_string();
            if value <= 0.0 {
                bail!("header field {field} has value {value}");
            }
            unit_scale(&format!("1{unit}"), "f")
                .with_context(|| format!("header field {field} is garbled"))?;
            (value, unit)
        };

        // slew derate
        let slew_derate_from_library = library.number("slew_derate_from_library")?;
        if !(slew_derate_from_library > 0.0 && slew_derate_from_library <= 1.0) {
            bail!("header field slew_derate_from_library = {slew_derate_from_library} is outside (0, 1]");
        }

        // default operating conditions
        let conditions_name = library.text("default_operating_conditions")?;
        let field = format!("operating_conditions ({conditions_name})");
        let matches: Vec<&Group> = library
            .groups("operating_conditions")
            .filter(|group| {
                single_argument(&group.arguments).is_ok_and(|argument| argument == conditions_name)
            })
            .collect();
        let conditions = match matches.as_slice() {
            [group] => *group,
            [] => bail!("header field {field} is missing"),
            _ => bail!("header field {field} appears more than once"),
        };
        let operating_conditions = OperatingConditions {
            name: conditions_name.clone(),
            process: conditions.number("process").with_context(|| field.clone())?,
            voltage: conditions.number("voltage").with_context(|| field.clone())?,
            temperature: conditions.number("temperature").with_context(|| field.clone())?,
            tree_type: conditions.text("tree_type").with_context(|| field.clone())?,
        };

        // supply names in file order
        let mut voltage_map: Vec<(String, f64)> = Vec::new();
        for arguments in library.complexes("voltage_map") {
            let [supply, value] = arguments else {
                bail!("header field voltage_map does not have a name and a value");
            };
            let supply = supply.text().to_string();
            if voltage_map.iter().any(|(known, _)| *known == supply) {
                bail!("header field voltage_map names {supply} twice");
            }
            let value = parse_number(&format!("voltage_map ({supply})"), value.text())?;
            voltage_map.push((supply, value));
        }
        if voltage_map.is_empty() {
            bail!("header field voltage_map is missing");
        }

        Ok(Header {
            library: name,
            time_unit: unit("time_unit", "s")?,
            voltage_unit: unit("voltage_unit", "v")?,
            current_unit: unit("current_unit", "a")?,
            pulling_resistance_unit: unit("pulling_resistance_unit", "ohm")?,
            leakage_power_unit: unit("leakage_power_unit", "w")?,
            capacitive_load_unit,
            input_threshold_pct_rise: percent("input_threshold_pct_rise")?,
            input_threshold_pct_fall: percent("input_threshold_pct_fall")?,
            output_threshold_pct_rise: percent("output_threshold_pct_rise")?,
            output_threshold_pct_fall: percent("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: percent("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: percent("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: percent("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: percent("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library,
            nom_process: library.number("nom_process")?,
            nom_voltage: library.number("nom_voltage")?,
            nom_temperature: library.number("nom_temperature")?,
            default_max_transition: library.number("default_max_transition")?,
            operating_conditions,
            voltage_map,
            taken_from: None,
        })
    }

    // seconds per library time unit, from time_unit ("1ns" gives 1e-9)
    pub fn time_scale(&self) -> Result<f64> {
        unit_scale(&self.time_unit, "s")
    }

    // farads per library capacitance unit
    pub fn capacitance_scale(&self) -> Result<f64> {
        let (value, unit) = &self.capacitive_load_unit;
        Ok(value * unit_scale(&format!("1{unit}"), "f")?)
    }
}

// "1ns" with base "s" gives 1e-9; "1pf" with base "f" gives 1e-12
pub fn unit_scale(text: &str, base: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let base = base.to_ascii_lowercase();
    let digits: String = lower.chars().take_while(|c| c.is_ascii_digit() || *c == '.').collect();
    let rest = &lower[digits.len()..];
    let value: f64 = digits.parse().map_err(|_| anyhow!("unit {text} has no number"))?;
    if !(value > 0.0 && value.is_finite()) {
        bail!("unit {text} has value {value}");
    }
    let prefix = rest
        .strip_suffix(base.as_str())
        .ok_or_else(|| anyhow!("unit {text} is not in {base}"))?;
    let factor = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => bail!("unit {text} has an unknown prefix"),
    };
    Ok(value * factor)
}

fn parse_number(field: &str, text: &str) -> Result<f64> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| anyhow!("header field {field} is not a number: {text:?}"))?;
    if !value.is_finite() {
        bail!("header field {field} is not finite: {text:?}");
    }
    Ok(value)
}

// ---------------------------------------------------------------------------
// Header statements
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Lexeme {
    Word(String),
    Quoted(String),
    Mark(char),
}

impl Lexeme {
    fn text(&self) -> &str {
        match self {
            Lexeme::Word(text) | Lexeme::Quoted(text) => text,
            Lexeme::Mark(_) => "",
        }
    }

    fn describe(&self) -> String {
        match self {
            Lexeme::Word(text) => format!("word {text:?}"),
            Lexeme::Quoted(text) => format!("string {text:?}"),
            Lexeme::Mark(mark) => format!("{mark:?}"),
        }
    }
}

struct Token {
    lexeme: Lexeme,
    line: usize,
}

enum Statement {
    Simple { name: String, value: Vec<Lexeme> },
    Complex { name: String, arguments: Vec<Lexeme> },
    Group(Group),
}

struct Group {
    kind: String,
    arguments: Vec<Lexeme>,
    body: Vec<Statement>,
}

impl Group {
    fn simple(&self, field: &str) -> Result<&Lexeme> {
        let values: Vec<&Vec<Lexeme>> = self
            .body
            .iter()
            .filter_map(|statement| match statement {
                Statement::Simple { name, value } if name == field => Some(value),
                _ => None,
            })
            .collect();
        match values.as_slice() {
            [value] => match value.as_slice() {
                [lexeme] => Ok(lexeme),
                _ => bail!("header field {field} does not hold exactly one value"),
            },
            [] => bail!("header field {field} is missing"),
            _ => bail!("header field {field} appears more than once"),
        }
    }

    fn text(&self, field: &str) -> Result<String> {
        let text = self.simple(field)?.text();
        if text.is_empty() {
            bail!("header field {field} is empty");
        }
        Ok(text.to_string())
    }

    fn number(&self, field: &str) -> Result<f64> {
        parse_number(field, self.simple(field)?.text())
    }

    fn complexes<'a>(&'a self, field: &str) -> impl Iterator<Item = &'a [Lexeme]> + use<'a> {
        let field = field.to_string();
        self.body.iter().filter_map(move |statement| match statement {
            Statement::Complex { name, arguments } if *name == field => Some(arguments.as_slice()),
            _ => None,
        })
    }

    fn complex_once(&self, field: &str) -> Result<&[Lexeme]> {
        let all: Vec<&[Lexeme]> = self.complexes(field).collect();
        match all.as_slice() {
            [arguments] => Ok(arguments),
            [] => bail!("header field {field} is missing"),
            _ => bail!("header field {field} appears more than once"),
        }
    }

    fn groups<'a>(&'a self, kind: &str) -> impl Iterator<Item = &'a Group> + use<'a> {
        let kind = kind.to_string();
        self.body.iter().filter_map(move |statement| match statement {
            Statement::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }
}

fn single_argument(arguments: &[Lexeme]) -> Result<String> {
    match arguments {
        [argument] if !argument.text().is_empty() => Ok(argument.text().to_string()),
        _ => bail!("group does not have exactly one name"),
    }
}

const MARKS: &[char] = &['(', ')', '{', '}', ':', ';', ','];

// Tokens are produced on demand, so text after the first cell group is
// never scanned.
struct Lexer<'a> {
    chars: std::iter::Peekable<std::str::Chars<'a>>,
    line: usize,
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str) -> Lexer<'a> {
        Lexer { chars: text.chars().peekable(), line: 1 }
    }

    fn next_token(&mut self) -> Result<Option<Token>> {
        loop {
            let Some(&c) = self.chars.peek() else {
                return Ok(None);
            };
            let line = self.line;
            match c {
                '\n' => {
                    self.line += 1;
                    self.chars.next();
                }
                c if c.is_whitespace() => {
                    self.chars.next();
                }

                // line continuation
                '\\' => {
                    self.chars.next();
                    while matches!(self.chars.peek(), Some(' ' | '\t' | '\r')) {
                        self.chars.next();
                    }
                    if self.chars.next() != Some('\n') {
                        bail!("line {line}: backslash not at the end of a line");
                    }
                    self.line += 1;
                }

                // comments
                '/' => {
                    self.chars.next();
                    match self.chars.next() {
                        Some('*') => self.skip_comment(line)?,
                        Some('/') => {
                            while self.chars.next_if(|c| *c != '\n').is_some() {}
                        }
                        _ => bail!("line {line}: stray '/'"),
                    }
                }

                '"' => {
                    self.chars.next();
                    let mut text = String::new();
                    loop {
                        match self.chars.next() {
                            Some('"') => break,
                            Some('\n') => bail!("line {line}: string runs past the end of the line"),
                            Some(c) => text.push(c),
                            None => bail!("line {line}: unterminated string"),
                        }
                    }
                    return Ok(Some(Token { lexeme: Lexeme::Quoted(text), line }));
                }

                c if MARKS.contains(&c) => {
                    self.chars.next();
                    return Ok(Some(Token { lexeme: Lexeme::Mark(c), line }));
                }

                _ => {
                    let mut text = String::new();
                    while let Some(c) = self.chars.next_if(|c| {
                        !c.is_whitespace() && !MARKS.contains(c) && *c != '"' && *c != '\\'
                    }) {
                        text.push(c);
                    }
                    return Ok(Some(Token { lexeme: Lexeme::Word(text), line }));
                }
            }
        }
    }

    fn skip_comment(&mut self, start: usize) -> Result<()> {
        let mut star = false;
        loop {
            match self.chars.next() {
                Some('/') if star => return Ok(()),
                Some(c) => {
                    if c == '\n' {
                        self.line += 1;
                    }
                    star = c == '*';
                }
                None => bail!("line {start}: unterminated comment"),
            }
        }
    }
}

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Token>,
}

impl<'a> Parser<'a> {
    fn next(&mut self) -> Result<Option<Token>> {
        match self.peeked.take() {
            Some(token) => Ok(Some(token)),
            None => self.lexer.next_token(),
        }
    }

    fn peek(&mut self) -> Result<Option<&Token>> {
        if self.peeked.is_none() {
            self.peeked = self.lexer.next_token()?;
        }
        Ok(self.peeked.as_ref())
    }

    fn expect_mark(&mut self, mark: char) -> Result<()> {
        match self.next()? {
            Some(Token { lexeme: Lexeme::Mark(found), .. }) if found == mark => Ok(()),
            Some(token) => bail!("line {}: expected {mark:?}, found {}", token.line, token.lexeme.describe()),
            None => bail!("expected {mark:?}, found the end of the header"),
        }
    }

    // arguments after an opening parenthesis, up to the closing one
    fn arguments(&mut self) -> Result<Vec<Lexeme>> {
        let mut arguments = Vec::new();
        let mut want_value = true;
        loop {
            let Some(token) = self.next()? else {
                bail!("argument list runs past the end of the header");
            };
            match token.lexeme {
                Lexeme::Mark(')') => return Ok(arguments),
                Lexeme::Mark(',') if !want_value => want_value = true,
                Lexeme::Word(_) | Lexeme::Quoted(_) if want_value => {
                    arguments.push(token.lexeme);
                    want_value = false;
                }
                other => bail!("line {}: unexpected {} in an argument list", token.line, other.describe()),
            }
        }
    }

    // statements of a group body; the library body ends at its first cell group
    fn body(&mut self, library: bool) -> Result<Vec<Statement>> {
        let mut body = Vec::new();
        loop {
            let Some(token) = self.next()? else {
                if library {
                    return Ok(body);
                }
                bail!("group runs past the end of the header");
            };
            let line = token.line;
            let name = match token.lexeme {
                Lexeme::Mark('}') => return Ok(body),
                Lexeme::Word(name) => name,
                other => bail!("line {line}: expected a statement, found {}", other.describe()),
            };

            match self.next()? {
                Some(Token { lexeme: Lexeme::Mark(':'), .. }) => {
                    let mut value = Vec::new();
                    loop {
                        match self.next()? {
                            Some(Token { lexeme: Lexeme::Mark(';'), .. }) => break,
                            Some(Token { lexeme: Lexeme::Mark(mark), line }) => {
                                bail!("line {line}: {name} has a stray {mark:?} in its value")
                            }
                            Some(token) => value.push(token.lexeme),
                            None => bail!("line {line}: {name} runs past the end of the header"),
                        }
                    }
                    body.push(Statement::Simple { name, value });
                }

                Some(Token { lexeme: Lexeme::Mark('('), .. }) => {
                    let arguments = self.arguments()?;
                    if library && name == "cell" {
                        return Ok(body);
                    }
                    match self.peek()? {
                        Some(Token { lexeme: Lexeme::Mark('{'), .. }) => {
                            self.next()?;
                            let inner = self.body(false)?;
                            body.push(Statement::Group(Group { kind: name, arguments, body: inner }));
                        }
                        Some(Token { lexeme: Lexeme::Mark(';'), .. }) => {
                            self.next()?;
                            body.push(Statement::Complex { name, arguments });
                        }
                        _ => body.push(Statement::Complex { name, arguments }),
                    }
                }

                Some(token) => bail!(
                    "line {}: {name} is followed by {}, not ':' or '('",
                    token.line,
                    token.lexeme.describe()
                ),
                None => bail!("line {line}: {name} runs past the end of the header"),
            }
        }
    }
}

fn parse_library(text: &str) -> Result<Group> {
    let mut parser = Parser { lexer: Lexer::new(text), peeked: None };
    match parser.next()? {
        Some(Token { lexeme: Lexeme::Word(word), .. }) if word == "library" => {}
        _ => bail!("header does not start with a library group"),
    }
    parser.expect_mark('(')?;
    let arguments = parser.arguments()?;
    parser.expect_mark('{')?;
    let body = parser.body(true)?;
    Ok(Group { kind: "library".to_string(), arguments, body })
}

// A line that opens a cell group, e.g. `    cell ("sky130_fd_sc_hd__a2111o_1") {`.
fn opens_cell_group(line: &str) -> bool {
    line.trim_start()
        .strip_prefix("cell")
        .is_some_and(|rest| rest.trim_start().starts_with('('))
}

// Lines up to the first cell group. Fails when the file ends first, because
// a Liberty file without cells is truncated.
pub fn read_until_cell(reader: impl BufRead, origin: &str) -> Result<String> {
    let mut text = String::new();
    for line in reader.lines() {
        let line = line.with_context(|| format!("cannot read {origin}"))?;
        if opens_cell_group(&line) {
            return Ok(text);
        }
        text.push_str(&line);
        text.push('\n');
    }
    bail!("{origin} ends before its first cell group")
}

// ---------------------------------------------------------------------------
// Table kinds and keys
// ---------------------------------------------------------------------------

pub const TABLE_KINDS: [&str; 6] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
];
pub const CAPACITANCE_KINDS: [&str; 3] = ["capacitance", "rise_capacitance", "fall_capacitance"];

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct TableKey {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub table: String,
}

impl fmt::Display for TableKey {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(
            formatter,
            "{} {} from {}, {}",
            self.cell, self.pin, self.related_pin, self.timing_type
        )?;
        if let Some(when) = &self.when {
            write!(formatter, " when {when}")?;
        }
        write!(formatter, ", {}", self.table)
    }
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct PinKey {
    pub cell: String,
    pub pin: String,
    pub attribute: String,
}

impl fmt::Display for PinKey {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} {}, {}", self.cell, self.pin, self.attribute)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct LookupTable {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    // values[i][j] belongs to index_1[i] and index_2[j]
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug)]
pub struct Library {
    // SI value of one library unit
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub tables: BTreeMap<TableKey, LookupTable>,
    pub capacitances: BTreeMap<PinKey, f64>,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read {}", path.display()))?;
        Library::parse(&text).with_context(|| format!("reading {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Library> {
        let mut reader = Reader::default();
        for (position, line) in text.lines().enumerate() {
            reader.line(line, position + 1).with_context(|| format!("line {}", position + 1))?;
        }
        reader.finish()
    }
}

// ---------------------------------------------------------------------------
// Table reader
// ---------------------------------------------------------------------------

// Paceline's own files are read line by line in the layout liberty.rs
// writes, not with the statement parser above. A closing brace must sit at
// the indent of its group, so that a lost brace is reported at the group it
// belongs to rather than at the end of the file.
struct OpenGroup {
    name: String,
    line: usize,
    indent: usize,
}

#[derive(Default)]
struct Timing {
    related_pin: Option<String>,
    timing_type: Option<String>,
    when: Option<String>,
    tables: Vec<(String, LookupTable, usize)>,
}

struct Draft {
    name: String,
    line: usize,
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
    values: Option<Vec<Vec<f64>>>,
    rows: Option<Vec<Vec<f64>>>,
}

#[derive(Default)]
struct Reader {
    groups: Vec<OpenGroup>,
    cell: Option<String>,
    pin: Option<String>,
    timing: Option<Timing>,
    table: Option<Draft>,
    time_unit: Option<f64>,
    capacitance_unit: Option<f64>,
    tables: BTreeMap<TableKey, LookupTable>,
    capacitances: BTreeMap<PinKey, f64>,
}

impl Reader {
    fn line(&mut self, raw: &str, number: usize) -> Result<()> {
        let text = raw.trim();
        let indent = raw.len() - raw.trim_start().len();

        // inside a table
        if let Some(table) = &mut self.table {
            if table.rows.is_some() {
                return table.row(text);
            }
            if text != "}" {
                if let Some(head) = text.strip_suffix('{') {
                    bail!(
                        "group {:?} opens inside {} of line {}, which is not closed",
                        head.trim(),
                        table.name,
                        table.line
                    );
                }
                return table.attribute(text);
            }
        }

        if text.is_empty() {
            return Ok(());
        }
        if text.starts_with("/*") {
            ensure!(text.ends_with("*/"), "comment runs past its line");
            return Ok(());
        }
        if text == "}" {
            return self.close(indent);
        }
        if let Some(head) = text.strip_suffix('{') {
            return self.open(head.trim(), number, indent);
        }
        if let Some(body) = text.strip_suffix(';') {
            if let Some((name, value)) = body.split_once(" : ") {
                return self.attribute(name.trim(), value.trim());
            }
            if let Some((name, arguments)) = body.split_once(" (") {
                let arguments = arguments.strip_suffix(')').context("attribute lacks its ')'")?;
                return self.complex(name.trim(), arguments);
            }
        }
        bail!("cannot read {text:?}")
    }

    fn open(&mut self, head: &str, number: usize, indent: usize) -> Result<()> {
        let (name, argument) = head.split_once(" (").context("group head lacks its '('")?;
        let argument = argument.strip_suffix(')').context("group head lacks its ')'")?;
        match name {
            "cell" => {
                ensure!(self.cell.is_none(), "cell opens inside a cell");
                self.cell = Some(unquote(argument)?);
            }
            "pin" => {
                ensure!(self.cell.is_some() && self.pin.is_none(), "pin opens outside a cell");
                self.pin = Some(unquote(argument)?);
            }
            "timing" => {
                ensure!(self.pin.is_some() && self.timing.is_none(), "timing opens outside a pin");
                self.timing = Some(Timing::default());
            }
            kind if TABLE_KINDS.contains(&kind) => {
                ensure!(self.timing.is_some(), "{kind} opens outside a timing group");
                self.table = Some(Draft {
                    name: kind.to_string(),
                    line: number,
                    index_1: None,
                    index_2: None,
                    values: None,
                    rows: None,
                });
            }
            _ => {}
        }
        self.groups.push(OpenGroup { name: name.to_string(), line: number, indent });
        Ok(())
    }

    fn close(&mut self, indent: usize) -> Result<()> {
        let group = self.groups.pop().context("'}' closes no group")?;
        ensure!(
            group.indent == indent,
            "'}}' is not at the indent of {} of line {}, so a group is not closed",
            group.name,
            group.line
        );
        match group.name.as_str() {
            "cell" => self.cell = None,
            "pin" => self.pin = None,
            "timing" => self.finish_timing()?,
            kind if TABLE_KINDS.contains(&kind) => self.finish_table()?,
            _ => {}
        }
        Ok(())
    }

    fn attribute(&mut self, name: &str, value: &str) -> Result<()> {
        let inside = self.groups.last().map(|group| group.name.as_str());
        match (inside, name) {
            (Some("library"), "time_unit") => {
                ensure!(self.time_unit.is_none(), "time_unit given twice");
                self.time_unit = Some(unit_scale(&unquote(value)?, "s")?);
            }
            (Some("timing"), "related_pin" | "timing_type" | "when") => {
                let timing = self.timing.as_mut().context("timing attribute outside a timing")?;
                let slot = match name {
                    "related_pin" => &mut timing.related_pin,
                    "timing_type" => &mut timing.timing_type,
                    _ => &mut timing.when,
                };
                ensure!(slot.is_none(), "{name} given twice in one timing group");
                let value = if name == "timing_type" { value.to_string() } else { unquote(value)? };
                *slot = Some(value);
            }
            (Some("pin"), kind) if CAPACITANCE_KINDS.contains(&kind) => {
                let key = PinKey {
                    cell: self.cell.clone().context("pin outside a cell")?,
                    pin: self.pin.clone().context("capacitance outside a pin")?,
                    attribute: kind.to_string(),
                };
                let value = number(value)?;
                ensure!(self.capacitances.insert(key, value).is_none(), "{kind} given twice");
            }
            _ => {}
        }
        Ok(())
    }

    fn complex(&mut self, name: &str, arguments: &str) -> Result<()> {
        let inside = self.groups.last().map(|group| group.name.as_str());
        if inside == Some("library") && name == "capacitive_load_unit" {
            ensure!(self.capacitance_unit.is_none(), "capacitive_load_unit given twice");
            let (scale, unit) =
                arguments.split_once(',').context("capacitive_load_unit lacks its unit")?;
            let unit = unit_scale(&format!("1{}", unquote(unit.trim())?), "f")?;
            self.capacitance_unit = Some(number(scale)? * unit);
        }
        Ok(())
    }

    fn finish_table(&mut self) -> Result<()> {
        let draft = self.table.take().context("table closed twice")?;
        let table = LookupTable {
            index_1: draft.index_1.with_context(|| format!("{} lacks index_1", draft.name))?,
            index_2: draft.index_2.with_context(|| format!("{} lacks index_2", draft.name))?,
            values: draft.values.with_context(|| format!("{} lacks values", draft.name))?,
        };
        let timing = self.timing.as_mut().context("table outside a timing group")?;
        timing.tables.push((draft.name, table, draft.line));
        Ok(())
    }

    fn finish_timing(&mut self) -> Result<()> {
        let timing = self.timing.take().context("timing closed twice")?;
        let related_pin = timing.related_pin.context("timing group lacks related_pin")?;
        let timing_type = timing.timing_type.context("timing group lacks timing_type")?;
        for (name, table, line) in timing.tables {
            let key = TableKey {
                cell: self.cell.clone().context("timing outside a cell")?,
                pin: self.pin.clone().context("timing outside a pin")?,
                related_pin: related_pin.clone(),
                timing_type: timing_type.clone(),
                when: timing.when.clone(),
                table: name,
            };
            let text = key.to_string();
            ensure!(
                self.tables.insert(key, table).is_none(),
                "table {text} of line {line} is given twice"
            );
        }
        Ok(())
    }

    fn finish(self) -> Result<Library> {
        if let Some(table) = &self.table
            && table.rows.is_some()
        {
            bail!("line {}: values of {} are not closed", table.line, table.name);
        }
        if let Some(group) = self.groups.last() {
            bail!("line {}: group {} is not closed", group.line, group.name);
        }
        Ok(Library {
            time_unit: self.time_unit.context("library lacks time_unit")?,
            capacitance_unit: self
                .capacitance_unit
                .context("library lacks capacitive_load_unit")?,
            tables: self.tables,
            capacitances: self.capacitances,
        })
    }
}

impl Draft {
    fn attribute(&mut self, text: &str) -> Result<()> {
        if let Some(rest) = text.strip_prefix("values (") {
            ensure!(self.values.is_none() && self.rows.is_none(), "values given twice");
            ensure!(
                self.index_1.is_some() && self.index_2.is_some(),
                "values come before index_1 and index_2"
            );
            self.rows = Some(Vec::new());
            return self.row(rest);
        }

        let (name, rest) =
            text.split_once(" (").with_context(|| format!("cannot read {text:?}"))?;
        let slot = match name {
            "index_1" => &mut self.index_1,
            "index_2" => &mut self.index_2,
            _ => bail!("cannot read {text:?} inside {}", self.name),
        };
        ensure!(slot.is_none(), "{name} given twice");
        let list =
            rest.strip_suffix(");").with_context(|| format!("{name} does not end in ');'"))?;
        let list = list
            .strip_prefix('"')
            .and_then(|list| list.strip_suffix('"'))
            .with_context(|| format!("{name} is not one quoted list"))?;
        let index = numbers(list)?;
        ensure!(
            index.windows(2).all(|pair| pair[1] > pair[0]),
            "{name} is not strictly increasing"
        );
        *slot = Some(index);
        Ok(())
    }

    // one quoted row, then ", \" to go on or ");" to end
    fn row(&mut self, text: &str) -> Result<()> {
        let rest = text.strip_prefix('"').context("values row does not start with a quote")?;
        let (list, tail) = rest.split_once('"').context("values row lacks its closing quote")?;
        let row = numbers(list)?;

        let columns = self.index_2.as_ref().map_or(0, Vec::len);
        ensure!(
            row.len() == columns,
            "values row holds {} numbers, index_2 holds {columns}",
            row.len()
        );
        let rows = self.rows.as_mut().context("values row outside values")?;
        rows.push(row);

        match tail {
            ", \\" => Ok(()),
            ");" => {
                let rows = self.rows.take().unwrap_or_default();
                let expected = self.index_1.as_ref().map_or(0, Vec::len);
                ensure!(
                    rows.len() == expected,
                    "values hold {} rows, index_1 holds {expected}",
                    rows.len()
                );
                self.values = Some(rows);
                Ok(())
            }
            _ => bail!("values row ends in {tail:?}, not \", \\\" or \");\""),
        }
    }
}

fn unquote(text: &str) -> Result<String> {
    let inner = text
        .strip_prefix('"')
        .and_then(|text| text.strip_suffix('"'))
        .filter(|inner| !inner.contains('"'))
        .with_context(|| format!("{text:?} is not one quoted string"))?;
    Ok(inner.to_string())
}

fn number(text: &str) -> Result<f64> {
    let text = text.trim();
    let value: f64 = text.parse().map_err(|_| anyhow!("garbled number {text:?}"))?;
    ensure!(value.is_finite(), "garbled number {text:?}");
    Ok(value)
}

fn numbers(list: &str) -> Result<Vec<f64>> {
    list.split(',').map(number).collect()
}
