import io

import docutils.core
import docutils.utils
import pytest

from conftest import ROOT

DOCUMENTS = sorted((ROOT / "doc").glob("*.rst"))


def parse(text, path=None):
    warnings = io.StringIO()
    # the source path lets an include directive find its file beside the document
    docutils.core.publish_doctree(text, source_path=str(path) if path else None, settings_overrides={"report_level": docutils.utils.Reporter.INFO_LEVEL + 1,
                                                            "halt_level": docutils.utils.Reporter.SEVERE_LEVEL + 1,
                                                            "warning_stream": warnings})
    return warnings.getvalue()


def test_there_are_documents():
    assert DOCUMENTS


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: path.name)
def test_document_parses_cleanly(path):
    assert parse(path.read_text(), path) == ""


def test_a_broken_table_is_caught():
    broken = "Title\n=====\n\n====  ====\nA     B\n====  ====\nwider than its column  2\n====  ====\n"
    assert "Malformed table" in parse(broken) or "ERROR" in parse(broken)
