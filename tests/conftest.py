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
