// ---------------------------------------------------------------------------
// compare.rs  Worst differences between two paceline Liberty files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::kit::unit_scale;

// ---------------------------------------------------------------------------
// Kinds and keys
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

// index values this close, relative, are one grid point
const INDEX_TOLERANCE: f64 = 1e-9;

const PICOSECOND: f64 = 1e-12;
const FEMTOFARAD: f64 = 1e-15;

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
// Reader
// ---------------------------------------------------------------------------

// The reader follows the layout of liberty.rs line by line. A closing brace
// must sit at the indent of its group, so that a lost brace is reported at
// the group it belongs to rather than at the end of the file.
struct Group {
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
    groups: Vec<Group>,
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
        self.groups.push(Group { name: name.to_string(), line: number, indent });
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

// ---------------------------------------------------------------------------
// Differences
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct TablePlace {
    pub key: TableKey,
    pub index_1: f64,
    pub index_2: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Difference<P> {
    pub place: P,
    pub old: f64,
    pub new: f64,
}

impl<P> Difference<P> {
    // in the library unit
    pub fn absolute(&self) -> f64 {
        (self.new - self.old).abs()
    }

    // percent of the old magnitude, infinite when only the old value is zero
    pub fn relative(&self) -> f64 {
        let absolute = self.absolute();
        if absolute == 0.0 { 0.0 } else { 100.0 * absolute / self.old.abs() }
    }
}

// The worst by absolute and by relative difference are kept apart, because
// they often lie at different entries of a table.
#[derive(Clone, Debug)]
pub struct Worst<P> {
    pub absolute: Option<Difference<P>>,
    pub relative: Option<Difference<P>>,
}

impl<P> Default for Worst<P> {
    fn default() -> Self {
        Worst { absolute: None, relative: None }
    }
}

impl<P> Worst<P> {
    fn offer(&mut self, old: f64, new: f64, place: impl Fn() -> P) {
        let candidate = Difference { place: (), old, new };
        if self.absolute.as_ref().is_none_or(|worst| candidate.absolute() > worst.absolute()) {
            self.absolute = Some(Difference { place: place(), old, new });
        }
        if self.relative.as_ref().is_none_or(|worst| candidate.relative() > worst.relative()) {
            self.relative = Some(Difference { place: place(), old, new });
        }
    }
}

#[derive(Clone, Debug)]
pub struct KindReport {
    pub kind: &'static str,
    pub tables: usize,
    pub entries: usize,
    pub worst: Worst<TablePlace>,
}

#[derive(Clone, Debug)]
pub struct CapacitanceReport {
    pub attribute: &'static str,
    pub pins: usize,
    pub worst: Worst<PinKey>,
}

#[derive(Clone, Debug)]
pub struct Report {
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub tables: Vec<KindReport>,
    pub capacitances: Vec<CapacitanceReport>,
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

pub fn compare(old: &Library, new: &Library) -> Result<Report> {
    ensure!(
        same(old.time_unit, new.time_unit),
        "time_unit differs: {} s in the old file, {} s in the new",
        old.time_unit,
        new.time_unit
    );
    ensure!(
        same(old.capacitance_unit, new.capacitance_unit),
        "capacitive_load_unit differs: {} F in the old file, {} F in the new",
        old.capacitance_unit,
        new.capacitance_unit
    );

    // A table or pin in one file only is an error, so that it can never pass
    // for a table without difference.
    for (first, second, side) in [(old, new, "new"), (new, old, "old")] {
        let tables: Vec<String> = first
            .tables
            .keys()
            .filter(|key| !second.tables.contains_key(key))
            .map(|key| key.to_string())
            .collect();
        ensure!(tables.is_empty(), "tables missing from the {side} file: {}", tables.join("; "));
        let pins: Vec<String> = first
            .capacitances
            .keys()
            .filter(|key| !second.capacitances.contains_key(key))
            .map(|key| key.to_string())
            .collect();
        ensure!(
            pins.is_empty(),
            "pin attributes missing from the {side} file: {}",
            pins.join("; ")
        );
    }

    // tables
    let mut tables: Vec<KindReport> = TABLE_KINDS
        .into_iter()
        .map(|kind| KindReport { kind, tables: 0, entries: 0, worst: Worst::default() })
        .collect();
    for (key, before) in &old.tables {
        let after = &new.tables[key];
        let rows = shared(&before.index_1, &after.index_1);
        let columns = shared(&before.index_2, &after.index_2);
        ensure!(
            !rows.is_empty() && !columns.is_empty(),
            "table {key} has no index pair common to both files"
        );

        let summary = tables
            .iter_mut()
            .find(|summary| summary.kind == key.table)
            .with_context(|| format!("table {key} is of no known kind"))?;
        summary.tables += 1;
        for &(row_old, row_new) in &rows {
            for &(column_old, column_new) in &columns {
                summary.entries += 1;
                summary.worst.offer(
                    before.values[row_old][column_old],
                    after.values[row_new][column_new],
                    || TablePlace {
                        key: key.clone(),
                        index_1: before.index_1[row_old],
                        index_2: before.index_2[column_old],
                    },
                );
            }
        }
    }

    // pin capacitance
    let mut capacitances: Vec<CapacitanceReport> = CAPACITANCE_KINDS
        .into_iter()
        .map(|attribute| CapacitanceReport { attribute, pins: 0, worst: Worst::default() })
        .collect();
    for (key, before) in &old.capacitances {
        let after = new.capacitances[key];
        let summary = capacitances
            .iter_mut()
            .find(|summary| summary.attribute == key.attribute)
            .with_context(|| format!("pin attribute {key} is of no known kind"))?;
        summary.pins += 1;
        summary.worst.offer(*before, after, || key.clone());
    }

    Ok(Report {
        time_unit: old.time_unit,
        capacitance_unit: old.capacitance_unit,
        tables,
        capacitances,
    })
}

pub fn compare_files(old: &Path, new: &Path) -> Result<Report> {
    compare(&Library::read(old)?, &Library::read(new)?)
}

fn same(first: f64, second: f64) -> bool {
    (first - second).abs() <= INDEX_TOLERANCE * first.abs().max(second.abs())
}

// positions of the index values found in both vectors, as (old, new)
fn shared(old: &[f64], new: &[f64]) -> Vec<(usize, usize)> {
    old.iter()
        .enumerate()
        .filter_map(|(position, value)| {
            new.iter().position(|other| same(*value, *other)).map(|found| (position, found))
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Markdown
// ---------------------------------------------------------------------------

impl Report {
    pub fn kind(&self, kind: &str) -> Option<&KindReport> {
        self.tables.iter().find(|summary| summary.kind == kind)
    }

    pub fn capacitance(&self, attribute: &str) -> Option<&CapacitanceReport> {
        self.capacitances.iter().find(|summary| summary.attribute == attribute)
    }

    pub fn picoseconds(&self, value: f64) -> f64 {
        value * self.time_unit / PICOSECOND
    }

    pub fn femtofarads(&self, value: f64) -> f64 {
        value * self.capacitance_unit / FEMTOFARAD
    }

    pub fn markdown(&self) -> String {
        let mut text = String::new();
        text.push_str("| Table kind | Tables | Entries | Worst difference, ps | Worst difference, % | Where |\n");
        text.push_str("|---|---|---|---|---|---|\n");
        for summary in &self.tables {
            let (absolute, relative, place) =
                columns(&summary.worst, |value| self.picoseconds(value), table_place);
            text.push_str(&format!(
                "| {} | {} | {} | {absolute} | {relative} | {} |\n",
                summary.kind,
                summary.tables,
                summary.entries,
                cell(&place)
            ));
        }

        text.push('\n');
        text.push_str(
            "| Pin attribute | Pins | Worst difference, fF | Worst difference, % | Where |\n",
        );
        text.push_str("|---|---|---|---|---|\n");
        for summary in &self.capacitances {
            let (absolute, relative, place) =
                columns(&summary.worst, |value| self.femtofarads(value), pin_place);
            text.push_str(&format!(
                "| {} | {} | {absolute} | {relative} | {} |\n",
                summary.attribute,
                summary.pins,
                cell(&place)
            ));
        }
        text
    }
}

fn columns<P: PartialEq>(
    worst: &Worst<P>,
    scale: impl Fn(f64) -> f64,
    place: fn(&Difference<P>) -> String,
) -> (String, String, String) {
    let (Some(absolute), Some(relative)) = (&worst.absolute, &worst.relative) else {
        return ("-".to_string(), "-".to_string(), "in neither file".to_string());
    };
    let mut text =
        if absolute.absolute() == 0.0 { "no entry differs".to_string() } else { place(absolute) };
    if relative.relative() > 0.0 && relative.place != absolute.place {
        text.push_str(&format!("; worst % at {}", place(relative)));
    }
    (format!("{:.3}", scale(absolute.absolute())), format!("{:.3}", relative.relative()), text)
}

fn table_place(difference: &Difference<TablePlace>) -> String {
    let place = &difference.place;
    format!(
        "{} at ({}, {}), {} to {}",
        place.key, place.index_1, place.index_2, difference.old, difference.new
    )
}

fn pin_place(difference: &Difference<PinKey>) -> String {
    let key = &difference.place;
    format!("{} {}, {} to {}", key.cell, key.pin, difference.old, difference.new)
}

// a when condition may hold '|', which would split the Markdown cell
fn cell(text: &str) -> String {
    text.replace('|', "\\|")
}
