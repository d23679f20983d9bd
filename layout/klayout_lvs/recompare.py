# Diagnostic comparison on the kit deck's result database, not a run of the deck.
# Repeats the deck's comparison with KLayout's NetlistComparer, first as extracted and then with
# the all-vss dummies removed and each segmented rppd restated as one device of the summed width.
import sys
import klayout.db as db

database = sys.argv[1] if len(sys.argv) > 1 else "build/klayout_lvs/run/darlington_amp.lvsdb"


class Report(db.GenericNetlistCompareLogger):
    def device_mismatch(self, a, b, msg=""):
        print("  device mismatch", a and a.expanded_name(), b and b.expanded_name())

    def net_mismatch(self, a, b, msg=""):
        print("  net mismatch", a and a.expanded_name(), b and b.expanded_name())

    def match_devices_with_different_parameters(self, a, b):
        print("  parameters differ", a.expanded_name(), b.expanded_name())


def compare(edit):
    lvs = db.LayoutVsSchematic()
    lvs.read(database)
    layout, schematic = lvs.netlist(), lvs.reference
    top = layout.circuit_by_name("darlington_amp")
    reference = schematic.circuit_by_name("DARLINGTON_AMP")
    if edit:
        for device in list(top.each_device()):
            kind = device.device_class()
            nets = {device.net_for_terminal(t.id()).expanded_name() for t in kind.terminal_definitions()}
            if nets == {"vss"}:
                top.remove_device(device)
            elif kind.name == "rppd" and device.parameter("m") > 1:
                device.set_parameter("w", device.parameter("w") * device.parameter("m"))
                device.set_parameter("m", 1)
    layout.case_sensitive = False
    schematic.case_sensitive = False
    comparer = db.NetlistComparer()
    # The database keeps the device classes but not the swappable ends of the poly resistors
    for netlist in (layout, schematic):
        for kind in netlist.each_device_class():
            if kind.name.lower() == "rppd":
                kind.equivalent_terminal_id(0, 1)
    for a in layout.each_device_class():
        for b in schematic.each_device_class():
            if a.name.lower() == b.name.lower():
                comparer.same_device_classes(a, b)
    comparer.same_circuits(top, reference)
    print("match" if comparer.compare(layout, schematic, Report()) else "no match")


print("as extracted:")
compare(False)
print("dummies removed, REP and REN restated as w=150u m=1:")
compare(True)
