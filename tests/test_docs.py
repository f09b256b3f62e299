import re

import pytest

from conftest import ROOT

README_LIMIT = 12_000
LINK = re.compile(r"\]\(([^)\s]+)\)|`[^`<]*<([^>`\s]+)>`_")
CITED = re.compile(r"(doc/[\w/.-]+\.rst)(?:, sections? ([A-Z][\w ]*?)(?: and ([A-Z][\w ]*?))?[).;,])?")


def headings(text):
    """Titles of an RST document, the lines over a row of = or -."""
    lines = text.splitlines()
    return {lines[number - 1].strip() for number, line in enumerate(lines)
            if number and re.fullmatch(r"(=+|-+)", line) and len(line) >= len(lines[number - 1].strip()) > 0}


def faults(path, root=ROOT):
    """Links that lead nowhere, and project documents or sections cited that do not exist."""
    text = path.read_text()
    found = []
    for match in LINK.finditer(text):
        target = match.group(1) or match.group(2)
        if re.match(r"[a-z]+:", target) or target.startswith("#"):
            continue
        if not (path.parent / target).exists():
            found.append(f"{path.name}: link {target} leads nowhere")
    for match in CITED.finditer(text):
        document = root / match.group(1)
        if not document.is_file():
            found.append(f"{path.name}: {match.group(1)} does not exist")
            continue
        titles = headings(document.read_text())
        for section in filter(None, match.groups()[1:]):
            if section not in titles:
                found.append(f"{path.name}: {match.group(1)} has no section {section}")
    return found


def documents():
    return ([ROOT / "README.md", ROOT / "signoff" / "pending"] + sorted((ROOT / "doc").rglob("*.rst"))
            + sorted((ROOT / "cells").glob("*.py")))


@pytest.mark.parametrize("path", documents(), ids=lambda path: str(path.relative_to(ROOT)))
def test_links_and_citations_lead_somewhere(path):
    assert faults(path) == []


def test_readme_is_short():
    assert len((ROOT / "README.md").read_bytes()) < README_LIMIT


def test_each_design_document_is_linked_from_the_readme():
    readme = (ROOT / "README.md").read_text()
    for name in ["doc/router.rst", "doc/characterisation.rst", "doc/retention.rst", "doc/block.rst"]:
        assert f"]({name})" in readme


def test_each_datasheet_links_its_cell_notes():
    for sheet in sorted((ROOT / "doc" / "datasheets").glob("*.rst")):
        assert f"<../cells/{sheet.name}>`_" in sheet.read_text()
        assert (ROOT / "doc" / "cells" / sheet.name).is_file()


def test_a_missing_link_target_is_found(tmp_path):
    page = tmp_path / "page.md"
    (tmp_path / "there.rst").write_text("There\n=====\n")
    page.write_text("[here](there.rst) and [gone](gone.rst), `also <gone.rst>`_ and [web](https://example.org)\n")
    assert faults(page, tmp_path) == ["page.md: link gone.rst leads nowhere", "page.md: link gone.rst leads nowhere"]


def test_a_missing_document_or_section_is_found(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "notes.rst").write_text("Notes\n=====\n\nRouting seeds\n-------------\n\nCost\n----\n")
    page = tmp_path / "page.rst"
    page.write_text("See doc/notes.rst, section Routing seeds. Also doc/notes.rst, sections Cost and Budget. "
                    "And doc/other.rst.\n")
    assert faults(page, tmp_path) == ["page.rst: doc/notes.rst has no section Budget",
                                      "page.rst: doc/other.rst does not exist"]


def test_a_heading_needs_its_underline():
    assert headings("Title\n=====\n\nShort\n--\n\nBody text\n") == {"Title"}
