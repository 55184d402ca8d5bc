use kemiq_layout::geom::Rect;
use kemiq_layout::rows::{Rows, Side};

// the npn13G2 with Nx = 10 as its PCell draws it: 23.35 um wide and 7.11 um high
const NPN: Rect = Rect {
    x0: -3350,
    y0: -3330,
    x1: 20000,
    y1: 3780,
};

#[test]
fn devices_stack_upward_at_their_height() {
    let rows = Rows::new(&[NPN, NPN]).unwrap();
    assert_eq!(rows.pitch(), 7110);
    assert_eq!(rows.bottom(3), 21330);

    // rows 2 and 3 from the bottom: 2 x 7.11 um + 3.33 um and one pitch more
    let left = rows.offsets(NPN, Side::Left, 2, 2).unwrap();
    assert_eq!(left, vec![(-20000, 17550), (-20000, 24660)]);
    let (dx, dy) = left[0];
    let placed = NPN.shifted(dx, dy);
    assert_eq!((placed.x1, placed.y0), (0, rows.bottom(2)));

    assert_eq!(
        rows.offsets(NPN, Side::Right, 0, 1).unwrap(),
        vec![(3350, 3330)]
    );
    // the middle of -3.35 um and 20 um on the axis
    let centre = rows.offsets(NPN, Side::Centre, 0, 1).unwrap();
    assert_eq!(centre, vec![(-8325, 3330)]);
    assert_eq!(NPN.shifted(-8325, 3330).center().0, 0);
    assert!(rows.offsets(NPN, Side::Left, 5, 0).unwrap().is_empty());
}

#[test]
fn devices_of_another_height_are_refused() {
    let taller = Rect::new(-3350, -3330, 20000, 3785);
    let error = Rows::new(&[NPN, taller]).unwrap_err().to_string();
    assert!(
        error.contains("differ in height: 7110 nm and 7115 nm"),
        "{error}"
    );
    assert!(Rows::new(&[]).is_err());
    assert!(Rows::new(&[Rect::new(0, 0, 100, 0)]).is_err());

    let rows = Rows::new(&[NPN]).unwrap();
    let error = rows
        .offsets(taller, Side::Centre, 0, 1)
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("7115 nm high in rows 7110 nm high"),
        "{error}"
    );
}
