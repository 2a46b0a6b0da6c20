// ---------------------------------------------------------------------------
// compare.rs  Worst differences between two paceline Liberty files
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{Context, Result, ensure};

use crate::liberty_read::{CAPACITANCE_KINDS, Library, PinKey, TABLE_KINDS, TableKey};

// index values this close, relative, are one grid point
const INDEX_TOLERANCE: f64 = 1e-9;

const PICOSECOND: f64 = 1e-12;
const FEMTOFARAD: f64 = 1e-15;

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
