from glean.recognition.discovery import (
    cli_discover,
    discover,
    discover_command,
    read_discovery,
    recognise,
    summary,
    write_discovery,
)
from glean.recognition.switch import RecognitionError, SwitchModel

__all__ = [
    "RecognitionError",
    "SwitchModel",
    "cli_discover",
    "discover",
    "discover_command",
    "read_discovery",
    "recognise",
    "summary",
    "write_discovery",
]
