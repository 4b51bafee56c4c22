from isoslice.study.points import CORNERS


class NetlistError(Exception):
    pass


def models(corner):
    """Model sections for a MOS corner. The isolbox and ddnwpsub models read no corner
    parameter, so dio_tt serves every MOS corner."""
    if corner not in CORNERS:
        raise NetlistError(f"unknown corner {corner!r}")
    return [f".lib cornerMOShv.lib mos_{CORNERS[corner].process}", ".lib cornerDIO.lib dio_tt"]


def stage_name(header_body, mp_body):
    return f"dls_stage_h{header_body}_p{mp_body}"


def stage_subckt(header_body, mp_body):
    """One DLS stage with VA brought out, so the well models can reach it."""
    if header_body not in ("va", "vss"):
        raise NetlistError(f"header body must be va or vss, not {header_body!r}")
    if mp_body not in ("vddh", "va"):
        raise NetlistError(f"MP body must be vddh or va, not {mp_body!r}")
    return [
        f".subckt {stage_name(header_body, mp_body)} a y va vddh vss w_mh=6u l_mh=0.45u w_mp=0.3u l_mp=0.4u w_mn=0.3u l_mn=2u",
        f"XMH vddh y va {header_body} sg13_hv_nmos w=w_mh l=l_mh ng=1",
        f"XMP y a va {mp_body} sg13_hv_pmos w=w_mp l=l_mp ng=1",
        "XMN y a vss vss sg13_hv_nmos w=w_mn l=l_mn ng=1",
        ".ends",
    ]


def stage_instance(name, nodes, sizes, header_body, mp_body):
    a, y, va, vddh, vss = nodes
    return (f"X{name} {a} {y} {va} {vddh} {vss} {stage_name(header_body, mp_body)}"
            f" w_mh={sizes.w_mh:g}u l_mh={sizes.l_mh:g}u w_mp={sizes.w_mp:g}u l_mp={sizes.l_mp:g}u"
            f" w_mn={sizes.w_mn:g}u l_mn={sizes.l_mn:g}u")


def isolbox(name, va, vddh, vss, well):
    """The header's isolated PWell: island on VA, NWell ring and nBuLay on VDDH, substrate on VSS."""
    return (f"X{name} {va} {vddh} {vss} isolbox l={well['length_um']:g}u w={well['width_um']:g}u"
            f" aw={well['island_area_um2']:g}p pw={well['island_perimeter_um']:g}u"
            f" ab={well['buried_area_um2']:g}p pb={well['buried_perimeter_um']:g}u")


def nwell_diode(name, nwell, vss, well):
    """MP's own NWell against the substrate, by the isolbox's outer diode at the drawn size."""
    return (f"X{name} {nwell} {vss} ddnwpsub l={well['length_um']:g}u w={well['width_um']:g}u"
            f" ab={well['area_um2']:g}p pb={well['perimeter_um']:g}u")


def junctions(name, va, vddh, vss, header_body, mp_body, header_well, mp_well):
    """Every well junction a stage carries in layout: the isolbox when the header sits in its
    isolated PWell, and MP's NWell on VDDH or on VA."""
    lines = []
    if header_body == "va":
        lines.append(isolbox(f"{name}_iso", va, vddh, vss, header_well))
    lines.append(nwell_diode(f"{name}_nw", va if mp_body == "va" else vddh, vss, mp_well))
    return lines
