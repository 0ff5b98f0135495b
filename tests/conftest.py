import pytest

from signals import wrdata_text


@pytest.fixture
def write(tmp_path):
    """write(name, columns or text): a file in tmp_path, returning its path."""
    def writer(name, content):
        path = tmp_path / name
        path.write_text(content if isinstance(content, str) else wrdata_text(content))
        return path
    return writer


@pytest.fixture
def given(tmp_path, monkeypatch):
    """Empty $SIGNOFF_HEADER and $SIGNOFF_NETLIST files in tmp_path, for a command bench's decks."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    return tmp_path
