#include "symbolic.hpp"

#include "rules.hpp"

namespace bosk {

const char *tag_name(Tag t) {
    switch (t) {
    case Tag::rail: return "rail";
    case Tag::tie: return "tie";
    case Tag::activ: return "diffusion";
    case Tag::gate: return "gate";
    case Tag::end_contact: return "strip-end contact";
    case Tag::diffusion_contact: return "diffusion contact";
    case Tag::poly_pad: return "poly contact pad";
    case Tag::cont_pad: return "contact pad";
    case Tag::via_pad: return "via pad";
    case Tag::pin: return "pin";
    case Tag::wire: return "wire";
    case Tag::stub: return "stub";
    default: return "shape";
    }
}

long node_key(int kind, int column, int row) { return (static_cast<long>(kind) * 1000 + column) * 100 + row; }

void node_of(long key, int &kind, int &column, int &row) {
    row = static_cast<int>(key % 100);
    column = static_cast<int>((key / 100) % 1000);
    kind = static_cast<int>(key / 100000);
}

Cell::Cell(std::string n, const bosk_template &t) : name(std::move(n)), tmpl(t) {
    if (name.empty() || name.size() > 60) throw Error(BOSK_ERR_ARGUMENT, "cell name must have 1 to 60 characters");
    if (tmpl.height != rules::row_pitch * (rules::rows - 1))
        throw Error(BOSK_ERR_ARGUMENT, "template height " + std::to_string(tmpl.height) + " nm is not 9 rows of 420 nm");
    if (tmpl.site_width != rules::column_pitch)
        throw Error(BOSK_ERR_ARGUMENT, "template site width " + std::to_string(tmpl.site_width) + " nm is not 480 nm");
    if (tmpl.rail_width <= 0 || tmpl.tie_width <= 0 || tmpl.nwell_top <= tmpl.nwell_bottom ||
        tmpl.psd_pmos_top <= tmpl.psd_pmos_bottom || tmpl.psd_tie_top <= tmpl.psd_tie_bottom)
        throw Error(BOSK_ERR_ARGUMENT, "template has an empty rail, tie, NWell or pSD");
    net("VSS");
    net("VDD");
}

int Cell::net(const std::string &n) {
    if (n.empty() || n.size() > 60) throw Error(BOSK_ERR_ARGUMENT, "net name must have 1 to 60 characters");
    auto it = net_index.find(n);
    if (it != net_index.end()) return it->second;
    int i = static_cast<int>(net_names.size());
    net_names.push_back(n);
    net_index[n] = i;
    return i;
}

int Cell::find_net(const std::string &n) const {
    auto it = net_index.find(n);
    return it == net_index.end() ? -1 : it->second;
}

void Cell::add_device(const bosk_device &d) {
    if (placed) throw Error(BOSK_ERR_STATE, "cell " + name + " is already placed");
    std::string dn = d.name ? d.name : "";
    if (dn.empty()) throw Error(BOSK_ERR_ARGUMENT, "device name is empty");
    for (auto &existing : device_names)
        if (existing == dn) throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " is added twice");
    if (d.type != BOSK_NMOS && d.type != BOSK_PMOS)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " has unknown type " + std::to_string(d.type));
    if (!d.drain || !d.gate || !d.source || !*d.drain || !*d.gate || !*d.source)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " has an empty terminal net");
    if (d.fingers < 1 || d.fingers > 8)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " fingers " + std::to_string(d.fingers) + " is outside 1 to 8");
    if (d.stack < 1 || d.stack > 4)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " stack " + std::to_string(d.stack) + " is outside 1 to 4");
    if (d.l < rules::Gat_a || d.l > 2000 || d.l % rules::grid)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " l " + std::to_string(d.l) + " nm is outside 130 to 2000 nm or off the 5 nm grid");
    if (d.w <= 0 || d.w % (d.fingers * rules::grid))
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " w " + std::to_string(d.w) + " nm is not a positive multiple of 5 nm per finger");
    int64_t finger_w = d.w / d.fingers;
    int64_t least = rules::Cnt_a + 2 * rules::Cnt_c;
    // widest finger that leaves poly rows 1 and 8 free beside the strips (Gat.d to a 160 nm poly wire)
    int64_t most = d.type == BOSK_NMOS ? 870 : 1150;
    if (finger_w < least || finger_w > most)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " finger width " + std::to_string(finger_w) + " nm is outside " +
                                           std::to_string(least) + " to " + std::to_string(most) + " nm");
    if (std::string(d.gate) == d.drain || std::string(d.gate) == d.source)
        throw Error(BOSK_ERR_ARGUMENT, "device " + dn + " has its gate on its own diffusion");

    device_names.push_back(dn);
    int gate = net(d.gate);
    for (int f = 0; f < d.fingers; ++f) {
        int top = net(d.drain);
        for (int s = 0; s < d.stack; ++s) {
            Segment seg;
            seg.name = dn;
            if (d.fingers > 1) seg.name += ".f" + std::to_string(f + 1);
            if (d.stack > 1) seg.name += ".s" + std::to_string(s + 1);
            seg.type = d.type;
            seg.gate = gate;
            seg.w = finger_w;
            seg.l = d.l;
            seg.drain = top;
            seg.source = s + 1 == d.stack ? net(d.source) : net(seg.name + ".x");
            top = seg.source;
            segments.push_back(seg);
        }
    }
}

void Cell::add_pin(const std::string &n) {
    if (placed) throw Error(BOSK_ERR_STATE, "cell " + name + " is already placed");
    if (n == "VDD" || n == "VSS") return;
    int i = find_net(n);
    if (i < 0) throw Error(BOSK_ERR_ARGUMENT, "pin " + n + " names no net of cell " + name);
    for (int p : pins)
        if (p == i) throw Error(BOSK_ERR_ARGUMENT, "pin " + n + " is added twice");
    pins.push_back(i);
}

}  // namespace bosk
