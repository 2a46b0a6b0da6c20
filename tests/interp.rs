// ---------------------------------------------------------------------------
// interp.rs  tests of bilinear lookup between grid points
// ---------------------------------------------------------------------------

use paceline::interp::bilinear;
use paceline::results::Table;

// Every entry differs and the rows are not straight lines in index_2, so
// one plane cannot fit the table and a wrong cell gives a wrong value.
fn table() -> Table {
    Table {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![10.0, 20.0, 50.0, 100.0],
        values: vec![
            vec![3.0, 5.0, 11.0, 23.0],
            vec![4.0, 7.0, 16.0, 37.0],
            vec![9.0, 13.0, 29.0, 61.0],
        ],
    }
}

fn assert_close(found: f64, expected: f64) {
    assert!(
        (found - expected).abs() <= 1e-12 * expected.abs(),
        "{found} against {expected}"
    );
}

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

#[test]
fn off_grid_in_interior_cell() {
    // x 1.25 in [1, 2] gives u 0.25, y 26 in [20, 50] gives v 0.2
    let expected = 0.75 * 0.8 * 5.0 + 0.25 * 0.8 * 7.0 + 0.75 * 0.2 * 11.0 + 0.25 * 0.2 * 16.0;
    assert_close(expected, 6.85);
    assert_close(bilinear(&table(), 1.25, 26.0).unwrap(), expected);
}

#[test]
fn off_grid_in_last_interval_of_both_axes() {
    // x 3.5 in [2, 4] gives u 0.75, y 90 in [50, 100] gives v 0.8
    let expected = 0.25 * 0.2 * 16.0 + 0.75 * 0.2 * 29.0 + 0.25 * 0.8 * 37.0 + 0.75 * 0.8 * 61.0;
    assert_close(expected, 49.15);
    assert_close(bilinear(&table(), 3.5, 90.0).unwrap(), expected);
}

#[test]
fn off_grid_in_one_axis_only() {
    // on x 2, y 35 in [20, 50] gives v 0.5
    let expected = 0.5 * 7.0 + 0.5 * 16.0;
    assert_close(bilinear(&table(), 2.0, 35.0).unwrap(), expected);

    // on y 20, x 3 in [2, 4] gives u 0.5
    let expected = 0.5 * 7.0 + 0.5 * 13.0;
    assert_close(bilinear(&table(), 3.0, 20.0).unwrap(), expected);
}

#[test]
fn on_grid_nodes() {
    let table = table();
    for (i, x) in table.index_1.iter().enumerate() {
        for (j, y) in table.index_2.iter().enumerate() {
            assert_eq!(
                bilinear(&table, *x, *y).unwrap(),
                table.values[i][j],
                "node ({i}, {j})"
            );
        }
    }
}

// ---------------------------------------------------------------------------
// Bad queries and tables
// ---------------------------------------------------------------------------

#[test]
fn outside_range_fails() {
    let table = table();
    for (x, y) in [
        (0.99, 20.0),
        (4.01, 20.0),
        (2.0, 9.9),
        (2.0, 100.1),
        (0.0, 0.0),
    ] {
        assert!(bilinear(&table, x, y).is_err(), "({x}, {y})");
    }
}

#[test]
fn non_finite_query_fails() {
    let table = table();
    for (x, y) in [
        (f64::NAN, 20.0),
        (2.0, f64::NAN),
        (f64::INFINITY, 20.0),
        (2.0, f64::NEG_INFINITY),
    ] {
        assert!(bilinear(&table, x, y).is_err(), "({x}, {y})");
    }
}

#[test]
fn single_index_axis_fails() {
    let mut short_1 = table();
    short_1.index_1 = vec![1.0];
    short_1.values.truncate(1);
    assert!(bilinear(&short_1, 1.0, 20.0).is_err());

    let mut short_2 = table();
    short_2.index_2 = vec![10.0];
    short_2.values.iter_mut().for_each(|row| row.truncate(1));
    assert!(bilinear(&short_2, 2.0, 10.0).is_err());
}

#[test]
fn garbled_table_fails() {
    let mut ragged = table();
    ragged.values[1].pop();
    assert!(bilinear(&ragged, 1.5, 15.0).is_err());

    let mut unsorted = table();
    unsorted.index_2.swap(1, 2);
    assert!(bilinear(&unsorted, 1.5, 15.0).is_err());

    let mut holed = table();
    holed.values[2][3] = f64::NAN;
    assert!(bilinear(&holed, 1.5, 15.0).is_err());
}
