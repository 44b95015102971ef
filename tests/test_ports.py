import shutil

import klayout.db as kdb
import pytest

from checkercell import build, tech

CELLS = list(build.CELLS)


def dbu_box(rect, dbu):
    return kdb.Box(round(rect.x0 / dbu), round(rect.y0 / dbu), round(rect.x1 / dbu), round(rect.y1 / dbu))


def port_faults(gds, cell):
    """Every port of a cell that the GDS does not carry as a label on its net over drawn metal of its layer."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return [f"unreadable: {error}"]
    tops = layout.top_cells()
    if [top.name for top in tops] != [cell.name]:
        return [f"top cells {', '.join(top.name for top in tops) or 'none'}, expected {cell.name}"]
    top = tops[0]
    dbu = layout.dbu
    faults = []
    for port in cell.ports:
        number = tech.GDS[tech.METAL_GDS[port.layer]][0]
        box = dbu_box(port.rect, dbu)
        where = f"{port.net} on {port.layer} at {port.rect.tcl()}"

        labels = layout.find_layer(number, tech.GDS_LABEL)
        texts = [] if labels is None else [shape.text for shape in top.shapes(labels).each() if shape.is_text()]
        if not any(text.string == port.net and box.contains(text.trans.disp.to_p()) for text in texts):
            faults.append(f"{where}: no label")

        pins = layout.find_layer(number, tech.GDS_PIN)
        boxes = [] if pins is None else [shape.bbox() for shape in top.shapes(pins).each() if shape.is_box()]
        if box not in boxes:
            faults.append(f"{where}: no pin rectangle")

        drawn = layout.find_layer(number, 0)
        metal = kdb.Region() if drawn is None else kdb.Region(top.begin_shapes_rec(drawn)).merged()
        if not (kdb.Region(box) - metal).is_empty():
            faults.append(f"{where}: not drawn")
    return faults


@pytest.fixture(scope="module")
def catalogue(tmp_path_factory):
    out = tmp_path_factory.mktemp("catalogue")
    built = {}
    for name, (module, params) in build.CELLS.items():
        gds = build.build_cell(module, params, out)
        built[name] = (module.layout(params, out / "run" / name), gds)
    return built


@pytest.mark.parametrize("name", CELLS)
def test_every_port_lies_on_its_layer_and_net_in_the_gds(catalogue, name):
    cell, gds = catalogue[name]
    assert cell.ports
    assert port_faults(gds, cell) == []


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_the_nets_of_the_subcircuit(catalogue, name):
    module, params = build.CELLS[name]
    cell, _ = catalogue[name]
    assert sorted(cell.nets()) == sorted(net for net, _ in build.ports(module, params))


@pytest.mark.parametrize("name", CELLS)
def test_bounding_box_is_that_of_the_gds(catalogue, name):
    cell, gds = catalogue[name]
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert (cell.bbox.x0, cell.bbox.y0, cell.bbox.x1, cell.bbox.y1) == \
        pytest.approx((box.left, box.bottom, box.right, box.top), abs=1e-6)


# the check itself

def doctored(catalogue, tmp_path, change):
    cell, gds = catalogue["mosrow_pair"]
    copy = tmp_path / "copy.gds"
    shutil.copy(gds, copy)
    layout = kdb.Layout()
    layout.read(str(copy))
    change(layout, layout.top_cell())
    layout.write(str(copy))
    return port_faults(copy, cell)


def metal3(layout, datatype):
    return layout.find_layer(tech.GDS["Metal3"][0], datatype)


def test_port_without_metal_fails(catalogue, tmp_path):
    def strip(layout, top):
        for cell in layout.each_cell():
            cell.shapes(metal3(layout, 0)).clear()
    faults = doctored(catalogue, tmp_path, strip)
    assert faults and all(fault.endswith("not drawn") for fault in faults)


def test_label_of_another_net_fails(catalogue, tmp_path):
    def rename(layout, top):
        for shape in top.shapes(metal3(layout, tech.GDS_LABEL)).each():
            if shape.is_text() and shape.text.string == "ga":
                shape.text = kdb.Text("gx", shape.text.trans)
    faults = doctored(catalogue, tmp_path, rename)
    assert faults and all(fault.startswith("ga on metal3") and fault.endswith("no label") for fault in faults)


def test_label_on_another_layer_fails(catalogue, tmp_path):
    def move(layout, top):
        other = layout.layer(tech.GDS["Metal4"][0], tech.GDS_LABEL)
        labels = metal3(layout, tech.GDS_LABEL)
        top.move(labels, other)
    faults = doctored(catalogue, tmp_path, move)
    assert any(fault.endswith("no label") for fault in faults)
    assert len([fault for fault in faults if fault.endswith("no label")]) == len(catalogue["mosrow_pair"][0].ports)


def test_pin_missing_fails(catalogue, tmp_path):
    def drop(layout, top):
        top.shapes(metal3(layout, tech.GDS_PIN)).clear()
    faults = doctored(catalogue, tmp_path, drop)
    assert faults and all(fault.endswith("no pin rectangle") for fault in faults)


def test_garbled_gds_fails(catalogue, tmp_path):
    cell, _ = catalogue["mosrow_pair"]
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert port_faults(path, cell)


def test_missing_gds_fails(catalogue, tmp_path):
    cell, _ = catalogue["mosrow_pair"]
    assert port_faults(tmp_path / "absent.gds", cell)
